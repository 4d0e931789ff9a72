"""Benches of the whole fgamp netlist: start-up, loop gain in both phases and the VBC range."""

import dataclasses
import math
from pathlib import Path


from . import design as design_module
from . import benches, kit, netlist, spice

CLOAD = 100e-15
VCM_RESET = 0.625
# supply ramp and reset of the start-up runs in us, the reset counted from the end of the ramp
RAMP_US = 0.1
RESET_US = 2.0
# a slow ramp, run with res_xhigh_po's body tc: start-up at every corner, and the CM sweep after a reset at
# the top of the reset tolerance, where VBC comes nearest the supply
SLOW_RAMP_US = 15.0
SLOW_SWEEPS = [("fs_cold", 0.65)]
SWEEP_FIGURES = ["ipair_dev_pct", "idd_ua", "vbc_lo_v", "vbc_hi_v"]
# supply branches: name, then the devices whose drain current it sums
BRANCHES = {
    "loads": ["M3", "M3d", "M4", "M4d"],
    "replica": ["MIB"],
    "ib_reference": ["MIBD"],
    "ea_first": ["MA5"],
    "ea_second": ["MA7"],
    "ea_bias": ["MBP"],
    "vref": ["MREF"],
    "inverter": ["MIP"],
    "cc2_hold": ["MHB"],
}
# nodes whose reset-state values start the loop benches' operating points
NODES = ["xdut.vbc", "xdut.x", "xdut.vref", "xdut.vbp", "outp", "outn", "xdut.cm", "xdut.xquad.fg1",
         "xdut.xquad.fg2", "xdut.a1", "xdut.a2", "xdut.tail", "xdut.cz", "xdut.cz2", "xdut.vh", "xdut.rstgb", "ibias",
         "xdut.bg", "xdut.bs1", "xdut.bs2", "xdut.bs3", "xdut.bs4", "xdut.vib", "xdut.vibf"]
GATES = ["fg1", "fg2"]
STARTUP_FIGURES = ["ipair_ua", "ipair_reset_ua", "ipair_dev_pct", "idd_ua", "idd_reset_ua", "vbc_v",
                   "vbc_reset_v", *(f"{gate}_reset_mv" for gate in GATES), "fg_reset_mv", "fg_settle_us",
                   "settle_us", "reset_needed_us", *(f"{group}_ua" for group in BRANCHES)]


class BlockError(spice.SpiceError):
    pass


def node_key(node):
    return "node_" + node.replace(".", "_")


def instances(point, name):
    """(instance path below xdut, model) of every finger of a device."""
    device = point[name]
    prefix = "xquad.x" if name in design_module.QUAD_DEVICES else "x"
    count = device.fingers if device.type in design_module.MOS_TYPES else 1
    return [(f"{prefix}{name}_{i + 1}", device.model) for i in range(count)]


def render(name, point, corner, **values):
    """A bench deck of this module; values replace the defaults."""
    common = {"source": point.path.as_posix(), "corner": corner.name, "header": spice.header(corner),
              "ibias": point.ibias_ua * 1e-6, "vcm_reset": VCM_RESET, "cload": CLOAD,
              "nominal_ua": point.ipair_nominal_ua}
    return netlist.render_template(f"{name}.spice.j2", **(common | values))


def write_netlist(point, folder, loop_break=False):
    """The fgamp netlist rendered into the run folder; returns its absolute path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ("fgamp_loop.spice" if loop_break else "fgamp.spice")
    netlist.write(point, "fgamp", path, loop_break)
    return path.resolve()


def startup_readout(point):
    """Lines appended to the start-up deck: supply branches summed over fingers at the read and the
    node values at the end of reset."""
    branches = {group: [f"@m.xdut.{instance.lower()}.m{model}[id]" for name in names
                        for instance, model in instances(point, name)]
                for group, names in BRANCHES.items()}
    # Keep all on the first card. A .save card without it drops every vector the deck's own measures read.
    lines = [".save all", *(f".save {' '.join(vectors)}" for vectors in branches.values()), "", ".control"]

    lines.append("* supply branches at the read")
    for group, vectors in branches.items():
        lines.append("let branch = 0")
        lines += [f"let branch = branch + abs({vector})" for vector in vectors]
        lines += [f"meas tran branch_{group} find branch at=$&t_read", f"let {group}_ua = branch_{group} * 1e6",
                  f"print {group}_ua"]

    lines.append("* operating point at the end of reset, the loop benches' starting guess")
    lines += [f"meas tran {node_key(node)} find v({node}) at=$&t_release" for node in NODES]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def bench_deck(name, point, corner, folder, params, extra="", decks=benches.BENCHES, seed=None):
    """A deck under decks on the netlist and design point written into folder, with extra lines added
    before its .end. A seed makes it a mismatch sample."""
    folder = Path(folder)
    path = write_netlist(point, folder)
    point_path = folder / benches.POINT
    netlist.write_point(point, point_path)
    deck = benches.render(name, corner, path, point_path, params, folder=decks, seed=seed)
    body, end = deck.rstrip().rsplit("\n", 1)
    return f"{body}\n\n{extra}{end}\n"


def ramp_params(ramp_us=RAMP_US, reset_us=RESET_US):
    return {"t_ramp": f"{ramp_us:g}u", "t_reset": f"{reset_us:g}u"}


def startup_deck(point, corner, folder, decks=benches.BENCHES, seed=None, ramp_us=RAMP_US, reset_us=RESET_US):
    """benches/startup.sp with this module's read-out."""
    params = {"vcm_reset": VCM_RESET, "cload": CLOAD} | ramp_params(ramp_us, reset_us)
    return bench_deck("startup", point, corner, folder, params, startup_readout(point), decks, seed)


def run_startup(point, corner, folder, decks=benches.BENCHES, ramp_us=RAMP_US, reset_us=RESET_US):
    folder = Path(folder)
    deck = startup_deck(point, corner, folder, decks, ramp_us=ramp_us, reset_us=reset_us)
    found = spice.run(deck, folder, expect=STARTUP_FIGURES + [node_key(node) for node in NODES])
    figures = {name: found[name] for name in STARTUP_FIGURES}
    figures["nodes"] = {node: found[node_key(node)] for node in NODES}
    return figures


# loop gain, opened at VBC

SWITCH = "@m.xdut.xquad.xs1.m{model}"
COPY = "@m.xsw.m{model}"
# The held-reset switch's target, in Ohm, lowered where the gate's junction leakage would drop more
# than HOLD_DROP_V across it, and the window around the target, as smallsig has them
HOLD_SWITCH_OHM = 20e9
HOLD_DROP_V = 10e-3
SWITCH_WINDOW = (0.15, 5.0)
PAIR_WINDOW = 0.10
FG_WINDOW_MV = 50.0
SWEEP = {"low": 0.0, "sweep_step": 0.002}
AC = {"points": 40, "start": 1e3, "stop": 1e9}
PM_MIN_DEG = 60.0
# summed over fingers for the hand crossover: vector, devices, operating-point value
SUMS = {
    "gm_in_us": (["MA2"], "gm"),
    "gm_out_us": (["MA6"], "gm"),
    "gm_rep_us": (["M1r", "M2r"], "gm"),
    "gds_rep_us": (["M1r", "M2r"], "gds"),
    "gm_ib_us": (["MIB"], "gm"),
    "gds_ib_us": (["MIB"], "gds"),
    "gm_ref_us": (["MREF"], "gm"),
    "gds_ref_us": (["MREF", "MB4"], "gds"),
}
LOOP_FIGURES = ["vbc_v", "ipair_ua", "fg_offset_mv", "rsw_gohm", "fc_hz", "pm_deg", "fc_mhz", "t10k", *SUMS]
LOOP_CORNERS = ["ss_cold", "ff_hot"]
MODES = ["reset", "hold"]
# held reset with rstg high: CC2 must switch in and lower T by at least this factor
RSTG_MODE = "hold_rstg"
RSTG_CORNER = "ss_cold"
RSTG_LEAST_DROP = 3.0
# ngspice leaves out res_xhigh_po's body tc, so these loop runs scale every such resistor's length by it
TEMPCO = "_tc"


def loop_nodes(nodes):
    """Reset-state values renamed for the opened loop, where vbc and vbca are top-level nets."""
    renamed = {("vbc" if node == "xdut.vbc" else node): value for node, value in nodes.items()}
    renamed["vbca"] = renamed["nb"] = renamed["vbc"]
    return renamed


def switch_vector(point):
    return SWITCH.format(model=point["S1"].model)




def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BlockError(f"{path}: cannot read ({error.strerror})") from None
    if not lines:
        raise BlockError(f"{path}: empty")
    heads = lines[0].split()
    missing = [name for name in names if name not in heads]
    if missing:
        raise BlockError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BlockError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(heads):
            raise BlockError(f"{path}:{number}: {len(values)} numbers, {len(heads)} columns")
        rows.append(values)
    if not rows:
        raise BlockError(f"{path}: no rows")
    return {name: [row[heads.index(name)] for row in rows] for name in heads}


def hold_target(leakage):
    """The held switch's resistance for a gate that leaks this many amperes."""
    if not math.isfinite(leakage) or leakage <= 0:
        raise BlockError(f"the switch copy's junction leakage reads {leakage!r} A, not a positive current")
    return min(HOLD_SWITCH_OHM, HOLD_DROP_V / leakage)


def hold_level(columns, nodes, target=HOLD_SWITCH_OHM):
    """rst where the switch first reaches target on the way down, and the node values there,
    interpolated in log resistance."""
    rst, resistance = columns["v-sweep"], columns["rsw_ohm"]
    for index in range(1, len(rst)):
        low, high = resistance[index - 1], resistance[index]
        if low > 0 and high > 0 and low < target <= high:
            share = (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
            level = rst[index - 1] + share * (rst[index] - rst[index - 1])
            values = {node: columns[f"v({node})"][index - 1] + share
                      * (columns[f"v({node})"][index] - columns[f"v({node})"][index - 1]) for node in nodes}
            return level, values
    raise BlockError(f"the switch never reaches {target:.3g} Ohm over the rst sweep")


def crossings(frequency, real, imag):
    """Unity crossings of |T| as (frequency, phase margin), by interpolation in log frequency and log
    magnitude, with the phase unwrapped from the first point."""
    found, phase, previous = [], [], None
    for re_part, im_part in zip(real, imag):
        angle = math.degrees(math.atan2(im_part, re_part))
        if previous is not None:
            while angle - previous > 180:
                angle -= 360
            while angle - previous < -180:
                angle += 360
        phase.append(angle)
        previous = angle
    magnitude = [math.hypot(a, b) for a, b in zip(real, imag)]
    for index in range(1, len(frequency)):
        before, after = magnitude[index - 1], magnitude[index]
        if (before - 1) * (after - 1) < 0:
            share = math.log(before) / (math.log(before) - math.log(after))
            log_f = math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1]))
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            found.append((math.exp(log_f), 180 + angle))
    return found


def loop_from_file(path):
    """Unity crossings of the bench's loop.txt and the phase of T at its first frequency, in degrees."""
    columns = read_columns(path, ["frequency", "loop_re", "loop_im"])
    start = math.degrees(math.atan2(columns["loop_im"][0], columns["loop_re"][0]))
    return crossings(columns["frequency"], columns["loop_re"], columns["loop_im"]), start


def sweep_level(point, corner, folder, values, start):
    """The weak-on rst level, the node values there and the switch's target, from the gate of a copy of S1
    swept down from the supply with the block in reset."""
    switch = point["S1"]
    deck = render("bench_loopsweep", point, corner, nodeset=start, top=corner.vdd, copy=COPY.format(model=switch.model),
                  switch_copy=switch, **values, **SWEEP)
    spice.run(deck, folder)
    names = ["v-sweep", "rsw_ohm", "leak_a", *(f"v({node})" for node in start)]
    columns = read_columns(folder / "sweep.txt", names)
    target = hold_target(columns["leak_a"][0])
    return (*hold_level(columns, start, target), target)


def run_loop(point, corner, folder, nodes, mode):
    """One mode at one corner: figures of the bench, its own crossings read from loop.txt, and the
    reasons the operating point is void (empty when it is good)."""
    if mode not in MODES + [RSTG_MODE]:
        raise BlockError(f"no loop mode {mode!r}")
    folder = Path(folder)
    start = loop_nodes(nodes)
    sums = {vector: [(f"{instance}.m{model}", value) for name in names for instance, model in instances(point, name)]
            for vector, (names, value) in SUMS.items()}
    values = {"netlist": write_netlist(point, folder, loop_break=True).as_posix(), "nodes": list(start),
              "mode": mode, "sums": sums, "switch": switch_vector(point), **AC}
    if mode == "reset":
        level, held, rst, rstg, target = corner.vdd, start, "vdd", "vdd", None
    else:
        level, held, target = sweep_level(point, corner, folder / "sweep", values, start)
        rst, rstg = f"{level:.6f}", "vdd" if mode == RSTG_MODE else "0"
    deck = render("bench_loopgain", point, corner, rst=rst, rstg=rstg, nodeset=held, **values)
    found = spice.run(deck, folder / mode, expect=LOOP_FIGURES)
    figures = {name: found[name] for name in LOOP_FIGURES}
    figures["rst_v"] = level
    figures["hold_gohm"] = None if target is None else target / 1e9
    figures["crossings"], figures["start_phase_deg"] = loop_from_file(folder / mode / "loop.txt")
    figures["void"] = void_reasons(point, figures, mode)
    return figures


def tempco_point(point, corner):
    """The design point with every res_xhigh_po length scaled by the kit's body tc at the corner."""
    factor = kit.xhigh_tc_factor(corner)
    devices = {name: (dataclasses.replace(device, l=device.l * factor) if device.type.startswith("res_xhigh_po")
                      else device) for name, device in point.devices.items()}
    return dataclasses.replace(point, devices=devices)


def loop_point(point, by_name, label):
    """(design point, corner) of a loop run; a label ending in TEMPCO takes the tc-scaled point."""
    corner = by_name[label.removesuffix(TEMPCO)]
    return (tempco_point(point, corner) if label.endswith(TEMPCO) else point), corner


def void_reasons(point, figures, mode):
    reasons = []
    if abs(figures["ipair_ua"] / point.ipair_nominal_ua - 1) > PAIR_WINDOW:
        reasons.append(f"pair current {figures['ipair_ua']:.2f} uA is over {PAIR_WINDOW:.0%} from nominal")
    if abs(figures["fg_offset_mv"]) > FG_WINDOW_MV:
        reasons.append(f"FG1 sits {figures['fg_offset_mv']:.1f} mV from VBC")
    if mode != "reset":
        low, high = (share * figures["hold_gohm"] for share in SWITCH_WINDOW)
        if not low <= figures["rsw_gohm"] <= high:
            reasons.append(f"switch at {figures['rsw_gohm']:.3g} GOhm, outside {low:.3g} to {high:.3g}")
    return reasons


# VBC range: reset at one end of the reset tolerance, read at the far end of the CM range

RANGE_CASES = [("sf_hot", 0.60, 0.80), ("ff_hot", 0.60, 0.80), ("fs_cold", 0.65, 0.35)]
RANGE_TIMES = {"ramp": 100, "release": 2000, "fall": 10, "move": 2500, "edge": 100, "early": 6000,
               "read": 7000, "stop": 7000, "step": 2}
RANGE_FIGURES = ["ipair_reset_ua", "vbc_reset_v", "ipair_ua", "ipair_early_ua", "vbc_v", "ipair_dev_pct",
                 "settled_pct"]
DEVIATION_MAX_PCT = 5.0
# the read is void unless the pair current moved by less than this between the early and the late read
SETTLED_MAX_PCT = 0.1


def range_deck(point, corner, netlist_path, vcm_reset, vcm_read, times=None):
    for name, level in (("vcm_reset", vcm_reset), ("vcm_read", vcm_read)):
        if isinstance(level, bool) or not 0 < level < corner.vdd:
            raise BlockError(f"bench_range: {name} = {level} V lies outside the supply at {corner.name}")
    return render("bench_range", point, corner, netlist=Path(netlist_path).as_posix(), vcm_reset=vcm_reset,
                  vcm_read=vcm_read, **(RANGE_TIMES | (times or {})))


def run_range(point, corner, folder, vcm_reset, vcm_read):
    folder = Path(folder)
    path = write_netlist(point, folder)
    found = spice.run(range_deck(point, corner, path, vcm_reset, vcm_read), folder, expect=RANGE_FIGURES)
    return {name: found[name] for name in RANGE_FIGURES}


# CM sweep after a slow supply ramp

def ramp_label(corner, ramp_us):
    return f"{corner}_ramp{ramp_us:g}us"


def run_sweep(point, corner, folder, vcm_reset, ramp_us=SLOW_RAMP_US):
    """benches/cmsweep.sp after a supply ramp of ramp_us and a reset at vcm_reset."""
    folder = Path(folder)
    params = {"vcm_reset": vcm_reset, "cload": CLOAD} | ramp_params(ramp_us)
    found = spice.run(bench_deck("cmsweep", point, corner, folder, params), folder, expect=SWEEP_FIGURES)
    return {name: found[name] for name in SWEEP_FIGURES}


# checks and report

SUPPLY_MAX_UA = 40.0
STARTUP_DEVIATION_MAX_PCT = 5.0
FG_RESET_MAX_MV = 1.0
# the reset must have settled this long before rst falls
RESET_SLACK_US = 0.2
BRANCH_TOLERANCE = 0.01
# agreement of ngspice's reading of the crossover with this module's
CROSSOVER_TOLERANCE = 0.01
PHASE_TOLERANCE_DEG = 0.5
KEY = "asaku:block"


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def bench_figure(corner, figures, name, bench="start-up"):
    value = figures.get(name)
    if not is_number(value):
        raise BlockError(f"{corner}: no {bench} figure {name}" if value is None
                         else f"{corner}: {bench} figure {name} = {value!r} is not a number")
    return value


def reset_reasons(corner, figures, reset_us=RESET_US):
    """Why the reset at one corner ended short, empty when the pair current and both gates settled in time.
    The deck counts both settling times from the end of the supply ramp, as reset_us is."""
    latest = reset_us - RESET_SLACK_US
    reasons = []
    needed = bench_figure(corner, figures, "reset_needed_us")
    if needed > latest:
        reasons.append(f"pair current settled at {needed:.2f} us, later than {latest:g} us")
    for gate in GATES:
        offset = bench_figure(corner, figures, f"{gate}_reset_mv")
        if abs(offset) > FG_RESET_MAX_MV:
            reasons.append(f"{gate.upper()} {offset:+.2f} mV from VBC at release")
    # the deck reports the release itself for a gate that is still outside the band then
    settled = bench_figure(corner, figures, "fg_settle_us")
    if settled > latest:
        reasons.append(f"gates settled at {settled:.2f} us, later than {latest:g} us")
    return reasons


def startup_results(point, figures, reset_us=RESET_US):
    """{key: holds} for the start-up figures of every run, keyed by its label."""
    results = {}
    for corner, f in figures.items():
        deviation, supply, supply_reset = (bench_figure(corner, f, name)
                                           for name in ("ipair_dev_pct", "idd_ua", "idd_reset_ua"))
        results[f"{KEY}:startup_current:{corner}"] = deviation <= STARTUP_DEVIATION_MAX_PCT
        results[f"{KEY}:supply_current:{corner}"] = supply <= SUPPLY_MAX_UA
        results[f"{KEY}:supply_current_reset:{corner}"] = supply_reset <= SUPPLY_MAX_UA
        results[f"{KEY}:reset_length:{corner}"] = not reset_reasons(corner, f, reset_us)
    return results


def sweep_results(figures):
    return {f"{KEY}:sweep_deviation:{label}": bench_figure(label, f, "ipair_dev_pct", "CM-sweep") <= DEVIATION_MAX_PCT
            for label, f in figures.items()}


def branch_sum(point, figures):
    """Supply branches and the ibias reference, against the measured total: (sum, total)."""
    total = sum(figures[f"{group}_ua"] for group in BRANCHES) + point.ibias_ua
    return total, figures["idd_ua"]


def check_crossings(corner, mode, figures):
    """The loop's sense, and the bench's crossover and phase margin against this module's reading of its
    loop.txt. A positive loop starts near 180 degrees, and both readings would then show a large margin."""
    if abs(figures["start_phase_deg"]) >= 90:
        raise BlockError(f"{corner} {mode}: T starts at {figures['start_phase_deg']:.0f} deg, so the loop is not negative")
    found = figures["crossings"]
    if len(found) != 1:
        raise BlockError(f"{corner} {mode}: |T| crosses unity {len(found)} times, not once")
    frequency, margin = found[0]
    if abs(frequency / figures["fc_hz"] - 1) > CROSSOVER_TOLERANCE or abs(margin - figures["pm_deg"]) > PHASE_TOLERANCE_DEG:
        raise BlockError(f"{corner} {mode}: ngspice reads {figures['fc_hz'] / 1e6:.3f} MHz and {figures['pm_deg']:.2f} deg,"
                         f" loop.txt {frequency / 1e6:.3f} MHz and {margin:.2f} deg")


def loop_results(figures):
    """Phase margin in reset and after release; with rstg high in the held reset, T at 10 kHz must fall."""
    results = {}
    for (corner, mode), f in figures.items():
        if f["void"]:
            raise BlockError(f"{corner} {mode}: operating point void: {'; '.join(f['void'])}")
        if mode == RSTG_MODE:
            held = figures.get((corner, "hold"))
            if held is None:
                raise BlockError(f"{corner}: a {RSTG_MODE} run needs the hold run of the same corner")
            results[f"{KEY}:rstg_port:{corner}"] = held["t10k"] >= RSTG_LEAST_DROP * f["t10k"]
            continue
        check_crossings(corner, mode, f)
        results[f"{KEY}:phase_margin:{mode}:{corner}"] = f["pm_deg"] >= PM_MIN_DEG
    return results


def range_results(figures):
    results = {}
    for corner, f in figures.items():
        if f["settled_pct"] > SETTLED_MAX_PCT:
            raise BlockError(f"{corner}: the pair current still moved {f['settled_pct']:.3f}% before the read")
        results[f"{KEY}:range_deviation:{corner}"] = f["ipair_dev_pct"] <= DEVIATION_MAX_PCT
    return results


def table(heads, rows):
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def startup_table(figures):
    heads = ["corner", "ipair uA", "deviation %", "VBC V", "idd uA", "idd reset uA", "reset needed us",
             "gates from VBC mV", "gates settled us", "settle us"]
    rows = [[corner, f"{f['ipair_ua']:.2f}", f"{f['ipair_dev_pct']:.2f}", f"{f['vbc_v']:.3f}", f"{f['idd_ua']:.2f}",
             f"{f['idd_reset_ua']:.2f}", f"{f['reset_needed_us']:.2f}", f"{f['fg_reset_mv']:.3f}",
             f"{f['fg_settle_us']:.2f}", f"{f['settle_us']:.2f}"]
            for corner, f in figures.items()]
    return table(heads, rows)


def branch_table(point, figures):
    rows = [[group, f"{figures[f'{group}_ua']:.3f}"] for group in BRANCHES]
    rows.append(["ibias reference", f"{point.ibias_ua:.3f}"])
    total, measured = branch_sum(point, figures)
    rows += [["sum", f"{total:.3f}"], ["measured supply current", f"{measured:.3f}"]]
    return table(["branch", "uA"], rows)


def loop_table(figures):
    rows = [[corner, mode, f"{f['rst_v']:.3f}", f"{f['fc_mhz']:.2f}", f"{f['pm_deg']:.1f}", f"{f['t10k']:.0f}"]
            for (corner, mode), f in figures.items()]
    return table(["corner", "phase", "rst V", "crossover MHz", "phase margin deg", "T at 10 kHz"], rows)


def rstg_line(figures, corner=RSTG_CORNER):
    held, switched = figures[(corner, "hold")], figures[(corner, RSTG_MODE)]
    return (f"Held reset at {corner} with rstg high: T at 10 kHz {switched['t10k']:.0f} against {held['t10k']:.0f}"
            f" with rstg low ({held['t10k'] / switched['t10k']:.1f} times lower, at least {RSTG_LEAST_DROP:g} required)\n")


def sweep_table(figures, cases=SLOW_SWEEPS):
    levels = {ramp_label(corner, SLOW_RAMP_US): level for corner, level in cases}
    rows = [[label, f"{levels[label]:.2f}", f"{f['vbc_lo_v']:.3f}", f"{f['vbc_hi_v']:.3f}",
             f"{f['idd_ua']:.2f}", f"{f['ipair_dev_pct']:.2f}"] for label, f in figures.items()]
    return table(["corner", "reset CM V", "VBC at 0.35 V", "VBC at 0.8 V", "idd uA", "deviation %"], rows)


def range_table(figures, cases=RANGE_CASES):
    levels = {corner: (reset, read) for corner, reset, read in cases}
    rows = [[corner, f"{levels[corner][0]:.2f}", f"{levels[corner][1]:.2f}", f"{f['vbc_reset_v']:.3f}",
             f"{f['vbc_v']:.3f}", f"{f['ipair_ua']:.2f}", f"{f['ipair_dev_pct']:.2f}"] for corner, f in figures.items()]
    return table(["corner", "reset CM V", "read CM V", "VBC at reset V", "VBC at read V", "ipair uA", "deviation %"], rows)


def run_all(point, out, jobs, loop_corners=LOOP_CORNERS, ramps=(SLOW_RAMP_US,)):
    out = Path(out)
    corners = spice.corners()
    startup = spice.each(lambda corner: run_startup(point, corner, out / "startup" / corner.name), corners,
                         jobs, "startup", error=BlockError)
    slow = spice.each(lambda case: run_startup(tempco_point(point, case[0]), case[0],
                                               out / "startup" / ramp_label(case[0].name, case[1]), ramp_us=case[1]),
                      [(corner, ramp) for ramp in ramps for corner in corners], jobs, "startup",
                      key=lambda case: ramp_label(case[0].name, case[1]), error=BlockError)
    by_name = {corner.name: corner for corner in corners}
    sweeps = spice.each(lambda case: run_sweep(tempco_point(point, by_name[case[0]]), by_name[case[0]],
                                               out / "sweep" / ramp_label(case[0], SLOW_RAMP_US), case[1]),
                        SLOW_SWEEPS, jobs, "cmsweep", key=lambda case: ramp_label(case[0], SLOW_RAMP_US), error=BlockError)
    pairs = [(name, mode) for name in loop_corners for mode in MODES] + [(RSTG_CORNER, RSTG_MODE)]
    pairs += [(name + TEMPCO, mode) for name in loop_corners for mode in MODES]
    loops = spice.each(lambda pair: run_loop(*loop_point(point, by_name, pair[0]), out / "loop" / pair[0],
                                             startup[pair[0].removesuffix(TEMPCO)]["nodes"], pair[1]),
                       pairs, jobs, "bench_loopgain", key=lambda pair: pair, error=BlockError)
    ranges = spice.each(lambda case: run_range(point, by_name[case[0]], out / "range" / case[0], case[1], case[2]),
                        RANGE_CASES, jobs, "bench_range", key=lambda case: case[0], error=BlockError)
    return startup, slow, loops, ranges, sweeps


def ramp_list(text):
    try:
        ramps = [float(each) for each in text.split(",")]
    except ValueError:
        raise BlockError(f"--ramps: {text!r} is not a list of ramp times in us") from None
    if not all(is_number(ramp) and ramp > 0 for ramp in ramps):
        raise BlockError(f"--ramps: {text!r} holds a ramp that is not a positive time")
    return ramps


def main(argv=None):
    import sys

    from . import pending

    parser = pending.runner("python3 -m asaku.block", "start-up, loop gain and VBC range of the fgamp netlist",
                            "build/block")
    parser.add_argument("--loop-corners", default=",".join(LOOP_CORNERS),
                        help="corners of the loop-gain bench, comma-separated, or all")
    parser.add_argument("--ramps", default=f"{SLOW_RAMP_US:g}",
                        help="supply ramps in us of the start-up runs with the resistor tempco, comma-separated")
    args = parser.parse_args(argv)
    try:
        listed = pending.keys(args.pending)
        point = design_module.load(args.design)
        names = [corner.name for corner in spice.corners()]
        loop_corners = names if args.loop_corners == "all" else args.loop_corners.split(",")
        unknown = [name for name in loop_corners if name not in names]
        if unknown or RSTG_CORNER not in loop_corners:
            raise BlockError(f"--loop-corners: {', '.join(unknown) or 'no ' + RSTG_CORNER} "
                             f"(the corners are {', '.join(names)}, and {RSTG_CORNER} is needed)")
        ramps = ramp_list(args.ramps)
        startup, slow, loops, ranges, sweeps = run_all(point, args.out, args.jobs, loop_corners, ramps)
        results = (startup_results(point, startup | slow) | loop_results(loops) | range_results(ranges)
                   | sweep_results(sweeps))
        total, measured = branch_sum(point, startup["tt"])
        if abs(total / measured - 1) > BRANCH_TOLERANCE:
            raise BlockError(f"tt: the supply branches sum to {total:.3f} uA against {measured:.3f} uA measured")
    except (design_module.DesignError, spice.SpiceError, pending.PendingError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 2
    print(f"Start-up from a supply ramp of {RAMP_US:g} us, inputs at {VCM_RESET} V, reset {RESET_US:g} us from the end of"
          f" the ramp, read 3 us after release (runs {args.out}/startup/CORNER). Reset and gate times count from the end"
          " of the ramp.\n")
    print(startup_table(startup))
    print(f"The same after supply ramps of {', '.join(f'{ramp:g}' for ramp in ramps)} us, res_xhigh_po with its body tc"
          f" (runs {args.out}/startup/CORNER_rampNus)\n")
    print(startup_table(slow))
    print("Supply branches at tt, read 3 us after release\n")
    print(branch_table(point, startup["tt"]))
    print(f"Loop gain opened at VBC (runs {args.out}/loop/CORNER/MODE)\n")
    print(loop_table({pair: f for pair, f in loops.items() if pair[1] in MODES}))
    print(rstg_line(loops))
    print(f"VBC range (runs {args.out}/range/CORNER)\n")
    print(range_table(ranges))
    print(f"CM sweep after a supply ramp of {SLOW_RAMP_US:g} us, res_xhigh_po with its body tc"
          f" (runs {args.out}/sweep/CORNER_ramp{SLOW_RAMP_US:g}us)\n")
    print(sweep_table(sweeps), end="")
    unlisted, stale = pending.report(results, listed, KEY + ":", "block", args.pending)
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    raise SystemExit(main())
