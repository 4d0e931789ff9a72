"""ngspice benches of fgamp's blocks that the hand equations are compared with."""

from numbers import Real
from pathlib import Path


from . import design as design_module
from . import equations, spice
from .netlist import render_template

CLOAD = 100e-15
VCM_RESET = equations.VCM_RESET
# the ibias mirror unit of the equations, one finger, until the bias is drawn
MIRROR_FINGERS = 1

NFET, PFET, RES = "nfet_01v8_lvt", "pfet_01v8_lvt", "res_xhigh_po_0p35"
BLOCK1_DEVICES = {"M1": NFET, "M2": NFET, "M3": PFET, "M4": PFET, "M3d": PFET, "M4d": PFET,
                  "RCM1": RES, "RCM2": RES}
REPLICA_DEVICES = {"M1r": NFET, "M2r": NFET}

BLOCK1_FIGURES = ["ipair_ua", "vg_v", "vout_cm_v", "gm1_us", "gds1_us", "gm3_us", "gds3_us",
                  "gm3d_us", "gds3d_us", "cdev1_ff", "cdev3_ff", "cdev3d_ff", "adm_db", "adm_re", "bw_mhz",
                  "rout_kohm", "rcm_kohm", "cout_ff"]
MIRROR_FIGURES = ["idiode_ua", "ib_plain_ua", "ib_matched_ua", "vds_diode_v", "vds_plain_v",
                  "vds_matched_v", "error_plain_pct", "error_matched_pct", "gds_plain_us"]
LOOP_FIGURES = ["vfg_reset_v", "ipair_ua", "irep_ua", "vbc_v", "vout_cm_v", "vref_v", "vx_v",
                "gm1_us", "gds1_us", "gm3_us", "gds3_us", "gm3d_us", "gds3d_us", "gmrep_us",
                "gdsrep_us", "gmref_us", "gdsref_us", "adm_db", "acm_db", "cmrr_db", "t_10k",
                "t_phase_deg", "rx_kohm", "rcm_kohm", "vbc_cm035_v", "ipair_cm035_ua", "vbc_cm080_v",
                "ipair_cm080_ua", "ipair_dev_pct"]
PAIR_FIGURES = ["ipair_ua", "irep_ua", "vds_pair_v", "vds_rep_v", "vfg_v", "gds1_us", "id1_ua"]
FGBLOCK1_FIGURES = ["ipair_ua", "adm_signed", "adm_db", "wdm", "gate_gain", "fg_reset_uv", "fg_offset_mv",
                    "fg1_drift_uv", "fg2_drift_uv", "settling_ppm"]

BLOCK1_LOADS = {name: BLOCK1_DEVICES[name] for name in ("M3", "M4", "M3d", "M4d", "RCM1", "RCM2")}
FGQUAD_PORTS = ["d1", "d2", "vsp", "x", "inp", "inn", "vbc", "rst", "vss"]
# half of the differential step on each input, in V
FGBLOCK1_HALF_STEP = 2.5e-3
# bench times in ns: supply ramp, release of rst, the step, and the two reads that show the outputs settled.
# The reset is long because the standard-Vt switch is only weakly on at ss and fs -40 C with vbc near 0.6 V,
# and there it pulls the gates back from the supply ramp with a time constant of up to 0.45 us.
FGBLOCK1_TIMES = {"ramp": 100, "release": 3000, "fall": 10, "step": 3200, "edge": 1, "settle": 10,
                  "early": 3320, "late": 3360, "longest_step": 2}
# With vbc held and no loop, the release leaves the gates about 1 mV below vbc on the extracted quad
# (rst feedthrough), which is 2 to 2.5% of pair current; the gain barely moves with it.
FGBLOCK1_PAIR_TOLERANCE = 0.05
FGBLOCK1_SETTLE_TOLERANCE = 1e-3


class BenchError(spice.SpiceError):
    pass


def render(name, point, corner, **values):
    return render_template(f"{name}.spice.j2", source=point.path.as_posix(), corner=corner.name,
                           header=spice.header(corner), vdd=corner.vdd, devices=point.devices, **values)


def _run(deck, folder, names):
    found = spice.run(deck, folder, expect=names)
    return {name: found[name] for name in names}


def require(point, types, why):
    """Raises DesignError unless every named entry is present and of its type."""
    design_module.require(point, list(types), why)
    for name, kind in types.items():
        if point[name].type != kind:
            raise design_module.DesignError(
                f"{point.path}: [device.{name}] must be {kind} for {why}, not {point[name].type}")


def reference_current(point):
    """Current of the VREF diode that the design point states, in A."""
    if point.vref_ua is None:
        raise design_module.DesignError(f"{point.path}: missing table [bias], which the VREF diode needs")
    return point.vref_ua * 1e-6


def bench_block1(point, corner, folder, target_ua=None, cload=CLOAD):
    require(point, BLOCK1_DEVICES, "bench_block1")
    target = (point.ipair_nominal_ua if target_ua is None else target_ua) * 1e-6
    deck = render("bench_block1", point, corner, target=target, cload=cload)
    return _run(deck, folder, BLOCK1_FIGURES)


def bench_mirror(point, corner, folder):
    require(point, {"M3d": PFET}, "bench_mirror")
    if point.ibias_ua is None:
        raise design_module.DesignError(f"{point.path}: missing table [bias], which bench_mirror needs")
    unit = equations.mirror_unit(point)
    mirror = design_module.Device("Mmirror", NFET, unit.w, unit.l, MIRROR_FINGERS)
    deck = render("bench_mirror", point, corner, mirror=mirror, ibias=point.ibias_ua * 1e-6)
    return _run(deck, folder, MIRROR_FIGURES)


def bench_loop(point, corner, folder, w_in, w_bc, vcm_reset=VCM_RESET, ea_gain=1.0, cload=CLOAD):
    require(point, BLOCK1_DEVICES | REPLICA_DEVICES | {"RX": RES}, "bench_loop")
    if point.ea is None:
        raise design_module.DesignError(f"{point.path}: missing table [ea], which bench_loop needs")
    for name, weight in (("w_in", w_in), ("w_bc", w_bc)):
        if not 0 < weight < 1:
            raise BenchError(f"bench_loop: {name} = {weight} is not a coupling weight between 0 and 1")
    a0 = 10 ** (point.ea["a0_db"] / 20)
    deck = render("bench_loop", point, corner, w_in=w_in, w_bc=w_bc, vcm_reset=vcm_reset,
                  ea_gain=ea_gain, cload=cload, ib=point.ib_ua * 1e-6, iref=reference_current(point),
                  nominal=point.ipair_nominal_ua * 1e-6, a0=a0,
                  pole=point.ea["gbw_mhz"] * 1e6 / a0, low=point.ea["out_low_v"],
                  high=point.ea["out_high_v"])
    return _run(deck, folder, LOOP_FIGURES)


def inside_supply(bench, name, level, corner):
    if isinstance(level, bool) or not isinstance(level, Real) or not 0 < level < corner.vdd:
        raise BenchError(f"{bench}: {name} = {level} V lies outside the supply at {corner.name}")


def bench_pair(point, corner, folder, vout_cm):
    require(point, {"M1": NFET, "M2": NFET, "M3": PFET, "M3d": PFET} | REPLICA_DEVICES, "bench_pair")
    inside_supply("bench_pair", "vout_cm", vout_cm, corner)
    deck = render("bench_pair", point, corner, vout_cm=vout_cm, ib=point.ib_ua * 1e-6,
                  iref=reference_current(point))
    return _run(deck, folder, PAIR_FIGURES)


def fgquad_netlist(path):
    """Absolute path of a netlist whose fgquad has the ports that bench_fgblock1 wires, in that order."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the fgquad netlist ({error}); build it first") from None
    for line in text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "fgquad"]:
            if words[2:] != FGQUAD_PORTS:
                raise BenchError(f"{path}: fgquad has the ports {' '.join(words[2:]) or '(none)'}, "
                                 f"not {' '.join(FGQUAD_PORTS)}")
            return path.resolve()
    raise BenchError(f"{path}: no .subckt fgquad in the netlist")


def fgblock1_deck(point, corner, netlist, vbc, vref, target_ua=None, cload=CLOAD, times=None,
                  settle_tolerance=FGBLOCK1_SETTLE_TOLERANCE):
    """The bench_fgblock1 deck. times and settle_tolerance override the bench's own for the tests of its checks."""
    require(point, BLOCK1_LOADS, "bench_fgblock1")
    inside_supply("bench_fgblock1", "vbc", vbc, corner)
    inside_supply("bench_fgblock1", "vref", vref, corner)
    path = fgquad_netlist(netlist)
    target = (point.ipair_nominal_ua if target_ua is None else target_ua) * 1e-6
    return render("bench_fgblock1", point, corner, netlist=path.as_posix(), vbc=round(vbc, 9),
                  vref=round(vref, 9), target=target, cload=cload, vcm=VCM_RESET, half_step=FGBLOCK1_HALF_STEP,
                  pair_tolerance=FGBLOCK1_PAIR_TOLERANCE, settle_tolerance=settle_tolerance,
                  **(FGBLOCK1_TIMES | (times or {})))


def bench_fgblock1(point, corner, folder, netlist, vbc, vref, target_ua=None, cload=CLOAD):
    deck = fgblock1_deck(point, corner, netlist, vbc, vref, target_ua, cload)
    return _run(deck, folder, FGBLOCK1_FIGURES)


def run_corners(function, corners, folder, jobs=3, **arguments):
    """Runs one bench at several corners, each in folder/CORNER. Returns {corner: figures}."""
    folder = Path(folder)
    corners = list(corners)
    if not corners:
        raise BenchError(f"{function.__name__}: no corners to run")
    return spice.each(lambda corner: function(corner=corner, folder=folder / corner.name, **arguments), corners,
                      jobs, function.__name__, error=BenchError)