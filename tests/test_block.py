import math
import re
import subprocess
import sys
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from asaku import benches, block, coupling, design as design_module, devices, equations, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STARTUP = ROOT / "benches" / "startup.sp"
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vsp", "ibias", "rst", "rstg"]


def subcircuit(text, name):
    """Lines of one .subckt, header included."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(i for i in range(start, len(lines)) if lines[i].split()[:2] == [".ends", name])
    return lines[start:end + 1]


def element_lines(lines):
    return [line for line in lines if line and line[0] not in "*.+"]


@pytest.fixture
def rendered(design):
    return netlist.render(design, "fgamp")


# template

def test_ports(rendered):
    assert subcircuit(rendered, "fgamp")[0].split()[2:] == PORTS


def test_quad_defined_once_and_placed_once(rendered):
    assert sum(line.split()[:2] == [".subckt", "fgquad"] for line in rendered.splitlines()) == 1
    quads = [line for line in element_lines(subcircuit(rendered, "fgamp")) if line.split()[-1] == "fgquad"]
    assert [line.split()[1:-1] for line in quads] == [["outn", "outp", "vsp", "x", "inp", "inn", "vbc", "rst", "vss"]]


def test_every_device_once_per_finger(design, rendered):
    names = Counter(line.split()[0][1:].rsplit("_", 1)[0] for line in element_lines(subcircuit(rendered, "fgamp"))
                    if line.split()[-1] != "fgquad")
    expected = {name: (design[name].fingers if design[name].type in design_module.MOS_TYPES else 1)
                for name in netlist.FGAMP_TYPES}
    assert names == expected


def test_sizes_and_models(design, rendered):
    for line in element_lines(subcircuit(rendered, "fgamp")):
        words = line.split()
        if words[-1] == "fgquad":
            continue
        device = design[words[0][1:].rsplit("_", 1)[0]]
        parameters = dict(word.split("=") for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        assert model == device.model, line
        if device.type in design_module.RES_TYPES:
            assert float(parameters["l"]) == device.l, line
        else:
            assert (float(parameters["W"]), float(parameters["L"])) == (device.w, device.l), line


def test_only_kit_devices_and_no_multiplier(rendered):
    for line in element_lines(rendered.splitlines()):
        assert line[0] in "Xx", line
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


def test_error_amplifier_polarity(rendered):
    # x on the output side of A's pair, so vbc rises with x and the loop through the replicas is negative
    lines = {line.split()[0]: line.split() for line in element_lines(subcircuit(rendered, "fgamp"))}
    assert lines["XMA2_1"][1:3] == ["a2", "x"]
    assert lines["XMA1_1"][1:3] == ["a1", "vref"]
    assert lines["XMA4_1"][1:3] == ["a2", "a1"]
    assert lines["XMA6_1"][1:3] == ["vbc", "a2"]


def test_loop_break_variant(design, rendered):
    opened = netlist.render(design, "fgamp", loop_break=True)
    assert subcircuit(opened, "fgamp")[0].split()[2:] == PORTS + ["vbca", "vbc"]
    driven = {line.split()[0] for line in element_lines(subcircuit(opened, "fgamp")) if "vbca" in line.split()}
    assert driven == {f"XMA6_{i + 1}" for i in range(design["MA6"].fingers)} | {
        f"XMA7_{i + 1}" for i in range(design["MA7"].fingers)} | {"XRZ"}
    assert "vbca" not in rendered


def test_missing_device_named(design):
    del design.devices["MA6"]
    with pytest.raises(design_module.DesignError, match=r"missing device entry \[device.MA6\], which the fgamp netlist needs"):
        netlist.render(design, "fgamp")


def test_wrong_type_named(design):
    design.devices["CC"] = replace(design["MA1"], name="CC")
    with pytest.raises(design_module.DesignError, match=r"\[device.CC\] must be cap_mim_m3_1"):
        netlist.render(design, "fgamp")


def test_unknown_cell(design):
    with pytest.raises(design_module.DesignError, match="no netlist for cell 'fgampx'"):
        netlist.render(design, "fgampx")


def test_nokit_build_fails(tmp_path):
    text = (ROOT / "designs" / "fgamp.toml").read_text().replace('kit = "sky130A"', 'kit = "nokit"')
    path = tmp_path / "nokit.toml"
    path.write_text(text)
    done = subprocess.run([sys.executable, "-m", "asaku", "build", str(path), "--out", str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "kit 'nokit' is not a SKY130 kit" in done.stderr
    assert not (tmp_path / "out" / "spice" / "fgamp.spice").exists()


# start-up deck

@pytest.fixture(scope="module")
def startup_run(tmp_path_factory):
    point = design_module.load(ROOT / "designs" / "fgamp.toml")
    folder = tmp_path_factory.mktemp("startup")
    return folder, block.startup_deck(point, spice.corner("tt", ROOT / spice.LIMITS), folder)


def test_startup_deck_holds_the_signoff_deck(startup_run):
    folder, deck = startup_run
    point = (folder / benches.POINT).resolve().as_posix()
    title, _, text = STARTUP.read_text().partition("\n")
    body = benches.INCLUDE.sub(lambda _: f".include {point}", text).rstrip().removesuffix(".end").rstrip()
    assert deck.startswith(title + "\n")
    assert deck.count(body) == 1
    assert (folder / "fgamp.spice").is_file() and (folder / benches.POINT).is_file()


def test_startup_readout_follows_the_deck(startup_run):
    _, deck = startup_run
    tail = deck.split(".endc", 1)[1]
    saves = [line for line in tail.splitlines() if line.startswith(".save")]
    assert saves[0] == ".save all" and len(saves) == 1 + len(block.BRANCHES)
    assert tail.index(".save") < tail.index(".control")
    assert tail.count(".control") == 1
    assert tail.rstrip().endswith(".endc\n.end")


def test_startup_readout_at_the_deck_times(design):
    times = {"$&t_release", "$&t_read"}
    assert set(re.findall(r"\bat=(\S+)", STARTUP.read_text())) == times
    assert set(re.findall(r"\bat=(\S+)", block.startup_readout(design))) == times
    assert all(f".csparam {name[2:]}=" in STARTUP.read_text() for name in times)


def test_startup_deck_times_follow_the_ramp(design, tmp_path):
    deck = block.startup_deck(design, spice.corner("tt", ROOT / spice.LIMITS), tmp_path, ramp_us=15, reset_us=2)
    assert ".param t_ramp=15u\n.param t_reset=2u\n" in deck


# A figure that the deck's own lines read as well stops the run at its first use, or empties the print
# line that carries it.
@pytest.mark.parametrize("old, new, message", [
    ("let settle_us = settle_s * 1e6\n", "", "no figure settle_us"),
    ("let settle_us = settle_s * 1e6", "echo settle_us = 2.03 us", "no figure settle_us"),
    ("fg2_mv at=$&t_release", "fg2_mv at=6u", "fg2_reset_mv .* failed"),
    ("let fg_settle_us = (fg_settle_s - t_ramp) * 1e6", "echo fg_settle_us = 1.37 us", "fg_settle_us"),
], ids=["missing", "garbled", "fg2_out_of_run", "fg_settle_garbled"])
def test_startup_figure_missing_or_garbled_fails(design, tmp_path, old, new, message):
    text = STARTUP.read_text()
    assert text.count(old) == 1
    (tmp_path / "startup.sp").write_text(text.replace(old, new))
    with pytest.raises(spice.SpiceError, match=message):
        block.run_startup(design, spice.corner("tt", ROOT / spice.LIMITS), tmp_path / "run", decks=tmp_path)


# reading the benches' files

def test_read_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency loop_re loop_im\n 1e3 2.0 -1.0\n 1e4 1.0 -0.5\n")
    assert block.read_columns(path, ["loop_re"])["loop_im"] == [-1.0, -0.5]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" frequency loop_re\n 1e3 2.0\n", "no column loop_im"),
    (" frequency loop_re loop_im\n", "no rows"),
    (" frequency loop_re loop_im\n 1e3 2.0 nan?\n", "not a row of numbers"),
    (" frequency loop_re loop_im\n 1e3 2.0\n", "2 numbers, 3 columns"),
])
def test_read_columns_refuses(tmp_path, text, message):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(block.BlockError, match=message):
        block.read_columns(path, ["frequency", "loop_re", "loop_im"])


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(block.BlockError, match="cannot read"):
        block.read_columns(tmp_path / "none.txt", ["frequency"])


def sweep(resistances, node=None):
    rst = [1.4 - 0.1 * i for i in range(len(resistances))]
    return {"v-sweep": rst, "rsw_ohm": resistances, "v(vbc)": node or [0.5 + 0.01 * i for i in range(len(rst))]}


@pytest.mark.parametrize("leakage, target", [(1e-15, 20e9), (0.5e-12, 20e9), (0.51e-12, 10e-3 / 0.51e-12),
                                              (8e-12, 1.25e9)])
def test_hold_target_follows_the_leakage(leakage, target):
    assert block.hold_target(leakage) == pytest.approx(target)


@pytest.mark.parametrize("leakage", [0.0, -1e-12, math.nan, math.inf])
def test_hold_target_refuses_a_garbled_leakage(leakage):
    with pytest.raises(block.BlockError, match="junction leakage"):
        block.hold_target(leakage)


def test_hold_level_interpolates_in_log():
    level, values = block.hold_level(sweep([1e5, 2e9, 2e11, 1e12]), ["vbc"])
    # 20 GOhm lies halfway between 2e9 and 2e11 in log
    assert level == pytest.approx(1.25)
    assert values["vbc"] == pytest.approx(0.515)


def test_hold_level_takes_the_first_crossing_down():
    level, _ = block.hold_level(sweep([1e5, 2e11, 1e5, 2e11]), ["vbc"])
    assert level == pytest.approx(1.4 - 0.1 * math.log(2e10 / 1e5) / math.log(2e11 / 1e5))


def test_loop_sense_from_the_file(tmp_path):
    frequency, real, imag = two_poles(1e3, 1e3, 2e6)
    path = tmp_path / "loop.txt"
    rows = [" frequency loop_re loop_im"] + [f" {f} {-a} {-b}" for f, a, b in zip(frequency, real, imag)]
    path.write_text("\n".join(rows) + "\n")
    found, start = block.loop_from_file(path)
    assert abs(start) > 90
    with pytest.raises(block.BlockError, match="not negative"):
        block.check_crossings("tt", "hold", {"crossings": found, "fc_hz": found[0][0], "pm_deg": found[0][1],
                                              "start_phase_deg": start})


def test_hold_level_refuses_a_switch_that_never_opens():
    with pytest.raises(block.BlockError, match="never reaches"):
        block.hold_level(sweep([1e5, 1e6, 1e7]), ["vbc"])


def two_poles(t0, p1, p2, points=40):
    frequency = [1e3 * 10 ** (i / points) for i in range(6 * points + 1)]
    loop = [t0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in frequency]
    return frequency, [t.real for t in loop], [t.imag for t in loop]


def test_crossings_against_two_poles():
    t0, p1, p2 = 1e3, 1e3, 2e6
    # |T| = 1 solved exactly for two real poles
    x = (-(1 / p1 ** 2 + 1 / p2 ** 2) + math.sqrt((1 / p1 ** 2 + 1 / p2 ** 2) ** 2 + 4 * (t0 ** 2 - 1) / (p1 * p2) ** 2)) / (2 / (p1 * p2) ** 2)
    fc = math.sqrt(x)
    margin = 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))
    found = block.crossings(*two_poles(t0, p1, p2))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(fc, rel=2e-3)
    assert found[0][1] == pytest.approx(margin, abs=0.2)


def test_crossings_unwrap_past_180():
    frequency, real, imag = two_poles(1e4, 1e3, 1e5)
    # a third pole drives the phase past -180 before the crossing
    loop = [complex(a, b) / (1 + 1j * f / 3e5) for f, a, b in zip(frequency, real, imag)]
    found = block.crossings(frequency, [t.real for t in loop], [t.imag for t in loop])
    assert len(found) == 1 and found[0][1] < 0


# checks, each just past its limit

def startup_figures(**changes):
    base = {"ipair_dev_pct": 1.0, "idd_ua": 38.0, "idd_reset_ua": 38.0, "reset_needed_us": 1.0,
            "fg1_reset_mv": 0.0, "fg2_reset_mv": 0.0, "fg_settle_us": 1.0}
    return {"tt": base | changes}


@pytest.mark.parametrize("changes, failing", [
    ({}, None),
    ({"ipair_dev_pct": 5.0}, None),
    ({"ipair_dev_pct": 5.01}, "startup_current"),
    ({"idd_ua": 40.01}, "supply_current"),
    ({"idd_reset_ua": 40.0}, None),
    ({"idd_reset_ua": 40.01}, "supply_current_reset"),
    ({"reset_needed_us": 1.8}, None),
    ({"reset_needed_us": 1.81}, "reset_length"),
    ({"fg1_reset_mv": 1.0, "fg2_reset_mv": -1.0}, None),
    ({"fg1_reset_mv": 1.01}, "reset_length"),
    ({"fg1_reset_mv": -1.01}, "reset_length"),
    ({"fg2_reset_mv": 1.01}, "reset_length"),
    ({"fg2_reset_mv": -1.01}, "reset_length"),
    ({"fg1_reset_mv": -1.01, "fg2_reset_mv": 0.5}, "reset_length"),
    ({"fg1_reset_mv": 0.5, "fg2_reset_mv": -1.01}, "reset_length"),
    ({"fg1_reset_mv": 0.99, "fg2_reset_mv": -0.2}, None),
    ({"fg1_reset_mv": -0.2, "fg2_reset_mv": 0.99}, None),
    ({"fg_settle_us": 1.8}, None),
    ({"fg_settle_us": 1.81}, "reset_length"),
])
def test_startup_results(design, changes, failing):
    results = block.startup_results(design, startup_figures(**changes), reset_us=2.0)
    assert [key.split(":")[2] for key, holds in results.items() if not holds] == ([failing] if failing else [])


@pytest.mark.parametrize("fg1, fg2, named", [
    (-1.5, 1.2, ["FG1 -1.50", "FG2 +1.20"]),
    (3.0, 0.4, ["FG1 +3.00"]),
    (0.4, -3.0, ["FG2 -3.00"]),
])
def test_reset_reasons_name_each_gate(fg1, fg2, named):
    figures = startup_figures(fg1_reset_mv=fg1, fg2_reset_mv=fg2)["tt"]
    assert [reason.split(" mV")[0] for reason in block.reset_reasons("tt", figures)] == named


def test_reset_reasons_name_the_late_gates():
    figures = startup_figures(fg_settle_us=2.0, reset_needed_us=1.9)["tt"]
    assert block.reset_reasons("tt", figures) == ["pair current settled at 1.90 us, later than 1.8 us",
                                                  "gates settled at 2.00 us, later than 1.8 us"]


@pytest.mark.parametrize("name", ["reset_needed_us", "fg1_reset_mv", "fg2_reset_mv", "fg_settle_us", "idd_ua"])
def test_startup_results_missing_figure_fails(design, name):
    figures = startup_figures()
    del figures["tt"][name]
    with pytest.raises(block.BlockError, match=f"tt: no start-up figure {name}"):
        block.startup_results(design, figures)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.5", None, True])
def test_startup_results_garbled_figure_fails(design, value):
    with pytest.raises(block.BlockError, match="tt: (no start-up figure|start-up figure) fg2_reset_mv"):
        block.startup_results(design, startup_figures(fg2_reset_mv=value))


@pytest.mark.parametrize("deviation, holds", [(5.0, True), (5.01, False)])
def test_sweep_results(deviation, holds):
    figures = {"fs_cold_ramp15us": {"ipair_dev_pct": deviation}, "tt_ramp15us": {"ipair_dev_pct": 0.5}}
    assert block.sweep_results(figures) == {"asaku:block:sweep_deviation:fs_cold_ramp15us": holds,
                                            "asaku:block:sweep_deviation:tt_ramp15us": True}


@pytest.mark.parametrize("value", [math.nan, "0.5", None, True])
def test_sweep_results_missing_or_garbled_figure_fails(value):
    figures = {"fs_cold_ramp15us": {} if value is None else {"ipair_dev_pct": value}}
    with pytest.raises(block.BlockError, match="fs_cold_ramp15us: (no CM-sweep figure|CM-sweep figure) ipair_dev_pct"):
        block.sweep_results(figures)


@pytest.mark.parametrize("text, ramps", [("15", [15.0]), ("0.01,1000", [0.01, 1000.0])])
def test_ramp_list(text, ramps):
    assert block.ramp_list(text) == ramps


@pytest.mark.parametrize("text", ["", "15,", "fast", "0", "-1", "nan", "inf"])
def test_ramp_list_refuses(text):
    with pytest.raises(block.BlockError, match="--ramps"):
        block.ramp_list(text)


def loop_figures(**changes):
    base = {"void": [], "crossings": [(1e6, 70.0)], "fc_hz": 1e6, "pm_deg": 70.0, "start_phase_deg": -20.0}
    return base | changes


@pytest.mark.parametrize("margin, holds", [(60.0, True), (59.99, False)])
def test_loop_results_margin(margin, holds):
    figures = loop_figures(pm_deg=margin, crossings=[(1e6, margin)])
    assert block.loop_results({("ss_cold", "reset"): figures}) == {"asaku:block:phase_margin:reset:ss_cold": holds}


@pytest.mark.parametrize("changes, message", [
    ({"void": ["pair current 40 uA is over 10% from nominal"]}, "void"),
    ({"crossings": []}, "0 times"),
    ({"crossings": [(1e6, 70.0), (5e6, 20.0)]}, "2 times"),
    ({"crossings": [(1.02e6, 70.0)]}, "loop.txt 1.020 MHz"),
    ({"crossings": [(1e6, 70.6)]}, "70.60 deg"),
    ({"start_phase_deg": 90.0}, "not negative"),
    ({"start_phase_deg": -90.0}, "not negative"),
])
def test_loop_results_refuse(changes, message):
    with pytest.raises(block.BlockError, match=message):
        block.loop_results({("ff_hot", "hold"): loop_figures(**changes)})


@pytest.mark.parametrize("changes, reasons", [
    ({}, 0),
    ({"ipair_scale": 1.0999}, 0),
    ({"ipair_scale": 1.1001}, 1),
    ({"ipair_scale": 0.9001}, 0),
    ({"ipair_scale": 0.8999}, 1),
    ({"fg_offset_mv": 50.01}, 1),
    ({"fg_offset_mv": -50.01}, 1),
    ({"rsw_gohm": 3.01}, 0),
    ({"rsw_gohm": 2.99}, 1),
    ({"rsw_gohm": 99.9}, 0),
    ({"rsw_gohm": 100.1}, 1),
    ({"rsw_gohm": 0.151, "hold_gohm": 1.0}, 0),
    ({"rsw_gohm": 0.149, "hold_gohm": 1.0}, 1),
    ({"rsw_gohm": 4.99, "hold_gohm": 1.0}, 0),
    ({"rsw_gohm": 5.01, "hold_gohm": 1.0}, 1),
])
def test_void_reasons(design, changes, reasons):
    figures = {"ipair_ua": design.ipair_nominal_ua * changes.get("ipair_scale", 1.0), "fg_offset_mv": 0.2,
               "rsw_gohm": 20.0, "hold_gohm": 20.0}
    figures |= {key: value for key, value in changes.items() if key != "ipair_scale"}
    assert len(block.void_reasons(design, figures, "hold")) == reasons


def test_reset_mode_has_no_switch_window(design):
    figures = {"ipair_ua": design.ipair_nominal_ua, "fg_offset_mv": 0.0, "rsw_gohm": 4e-5}
    assert block.void_reasons(design, figures, "reset") == []


@pytest.mark.parametrize("deviation, settled, outcome", [
    (5.0, 0.0, True), (5.01, 0.0, False), (1.0, 0.11, "still moved"),
])
def test_range_results(deviation, settled, outcome):
    figures = {"sf_hot": {"ipair_dev_pct": deviation, "settled_pct": settled}}
    if isinstance(outcome, str):
        with pytest.raises(block.BlockError, match=outcome):
            block.range_results(figures)
    else:
        assert block.range_results(figures) == {"asaku:block:range_deviation:sf_hot": outcome}


def test_range_levels_inside_the_supply(design):
    with pytest.raises(block.BlockError, match="vcm_read = 1.5 V lies outside"):
        block.range_deck(design, spice.corner("tt"), "x.spice", 0.6, 1.5)


def test_branch_sum(design):
    figures = {f"{group}_ua": 1.0 for group in block.BRANCHES} | {"idd_ua": 9.0}
    assert block.branch_sum(design, figures) == (len(block.BRANCHES) + design.ibias_ua, 9.0)


# against ngspice at tt, after release

@pytest.fixture(scope="module")
def hold_tt(tmp_path_factory):
    point = design_module.load(ROOT / "designs" / "fgamp.toml")
    corner = spice.corner("tt", ROOT / spice.LIMITS)
    folder = tmp_path_factory.mktemp("block")
    startup = block.run_startup(point, corner, folder / "startup")
    return point, corner, startup, block.run_loop(point, corner, folder, startup["nodes"], "hold")


def test_hold_crossover_against_hand(hold_tt):
    """The crossover is A's gain times the front end from VBC to X - VREF. Replica current that leaves X
    through RX lifts VREF, which sets no other current, so only RX against the VREF diode divides the front
    end. After release CC2 hangs from a2 to vh, which puts A's second pole below the crossover, so A is
    taken as gm_in gm_out / (s (CC gm_out + s Ceq)) with Ceq = C1 C2 + CC (C1 + C2), C1 = CC2 on a2 and
    C2 the gates on VBC through Cbc; RZ is left out."""
    point, corner, _, figures = hold_tt
    table = devices.load()
    w_bc = coupling.gate(point, corner, table).w_bc
    rx = equations.resistance(table, corner, point["RX"].l)
    g_ref = (figures["gm_ref_us"] + figures["gds_ref_us"]) * 1e-6
    g_x = (figures["gds_rep_us"] + figures["gds_ib_us"]) * 1e-6
    r_eff = rx * g_ref / (g_x * (1 + rx * g_ref) + g_ref)
    front_end = w_bc * figures["gm_rep_us"] * 1e-6 * r_eff
    cc, cc2, cbc = (coupling.mim_ff(point[name].w, point[name].l, corner) * 1e-15 for name in ("CC", "CC2", "Cbc1"))
    c2 = 2 * cbc * (1 - w_bc)
    ceq = cc2 * c2 + cc * (cc2 + c2)
    gain = front_end * figures["gm_in_us"] * figures["gm_out_us"] * 1e-12
    dominant = (cc * figures["gm_out_us"] * 1e-6) ** 2
    # |T| = 1 as a quadratic in omega squared
    omega_squared = (math.sqrt(dominant ** 2 + 4 * ceq ** 2 * gain ** 2) - dominant) / (2 * ceq ** 2)
    crossover = math.sqrt(omega_squared) / (2 * math.pi)
    print(f"crossover {figures['fc_hz'] / 1e6:.3f} MHz, by hand {crossover / 1e6:.3f} MHz")
    assert figures["fc_hz"] == pytest.approx(crossover, rel=0.25)
    assert not figures["void"]
    block.check_crossings("tt", "hold", figures)


def test_startup_branches_add_up(hold_tt):
    point, _, startup, _ = hold_tt
    total, measured = block.branch_sum(point, startup)
    assert total == pytest.approx(measured, rel=block.BRANCH_TOLERANCE)
    assert startup["loads_ua"] == pytest.approx(startup["ipair_ua"], rel=1e-3)


@pytest.mark.parametrize("ratio, holds", [(3.0, True), (2.99, False)])
def test_rstg_port_must_lower_the_loop_gain(ratio, holds):
    figures = {("ss_cold", "hold"): loop_figures(t10k=300.0),
               ("ss_cold", "hold_rstg"): loop_figures(t10k=300.0 / ratio, crossings=[])}
    assert block.loop_results(figures)["asaku:block:rstg_port:ss_cold"] is holds


def test_rstg_run_needs_its_hold_run():
    with pytest.raises(block.BlockError, match="needs the hold run"):
        block.loop_results({("ss_cold", "hold_rstg"): loop_figures()})


@pytest.mark.ngspice
def test_reset_cut_short_fails_on_the_gates(design, tmp_path):
    """Review H5: a reset released before the gates reach VBC must fail reset_length on the gate figures.
    At ss -40 C, 0.4 us after the end of the ramp the gates are still well below VBC."""
    reset = 0.4
    figures = block.run_startup(design, spice.corner("ss_cold", ROOT / spice.LIMITS), tmp_path / "run", reset_us=reset)
    reasons = block.reset_reasons("ss_cold", figures, reset)
    print(f"FG1 {figures['fg1_reset_mv']:.2f} mV, FG2 {figures['fg2_reset_mv']:.2f} mV, gates settled "
          f"{figures['fg_settle_us']:.2f} us, reset needed {figures['reset_needed_us']:.2f} us")

    assert block.startup_results(design, {"ss_cold": figures}, reset)["asaku:block:reset_length:ss_cold"] is False
    assert figures["fg_reset_mv"] > 5 * block.FG_RESET_MAX_MV
    assert figures["fg_reset_mv"] == pytest.approx(max(abs(figures["fg1_reset_mv"]), abs(figures["fg2_reset_mv"])))
    assert figures["fg_settle_us"] == pytest.approx(reset)
    assert figures["reset_needed_us"] <= reset
    assert [reason.split()[0] for reason in reasons if "VBC" in reason] == ["FG1", "FG2"]
    assert "gates settled at 0.40 us, later than 0.2 us" in reasons


@pytest.mark.ngspice
def test_standard_vt_switches_fail_on_the_gates_after_a_slow_ramp(design, tmp_path):
    """Review H5: with the standard-Vt S1 and S2 of the earlier design, a 15 us supply ramp at fs -40 C
    leaves the pair current settled before release and both gates far below VBC, so reset_length must
    fail on the gates alone."""
    switches = {name: replace(design[name], type="nfet_01v8") for name in ("S1", "S2")}
    standard = replace(design, devices=design.devices | switches)
    corner = spice.corner("fs_cold", ROOT / spice.LIMITS)
    figures = block.run_startup(block.tempco_point(standard, corner), corner, tmp_path, ramp_us=block.SLOW_RAMP_US)
    reasons = block.reset_reasons(corner.name, figures)
    print(f"FG1 {figures['fg1_reset_mv']:.2f} mV, reset needed {figures['reset_needed_us']:.2f} us: {reasons}")

    assert "XS1 fg1 rst vbc vss sky130_fd_pr__nfet_01v8 " in (tmp_path / "fgamp.spice").read_text()
    assert figures["reset_needed_us"] <= block.RESET_US - block.RESET_SLACK_US
    assert figures["fg_reset_mv"] > 100 * block.FG_RESET_MAX_MV
    assert reasons and not [reason for reason in reasons if "pair current" in reason]


def test_servo_from_a_wrong_state_lands_or_voids(tmp_path):
    """Second review, R10: the rst sweep started from a wrong state (VBC at the supply, X low) must land in
    the switch window or void the run."""
    point = design_module.load(ROOT / "designs" / "fgamp.toml")
    corner = spice.corner("ss_cold", ROOT / spice.LIMITS)
    startup = block.run_startup(point, corner, tmp_path / "startup")
    wrong = startup["nodes"] | {"xdut.vbc": 1.4, "xdut.x": 0.0, "xdut.xquad.fg1": 1.4, "xdut.xquad.fg2": 1.4,
                                "xdut.vref": 1.2, "xdut.a2": 1.3}
    figures = block.run_loop(point, corner, tmp_path, wrong, "hold")
    landed = 0.15 <= figures["rsw_gohm"] / figures["hold_gohm"] <= 5 and abs(figures["ipair_ua"] / point.ipair_nominal_ua - 1) <= 0.1
    assert landed or figures["void"]
    if figures["void"]:
        with pytest.raises(block.BlockError, match="void"):
            block.loop_results({("ss_cold", "hold"): figures})


def test_rstg_alone_drives_the_gate_of_cc2(rendered):
    """Second review, R8: rst reaches only the reset switches, so a weak-on rst cannot switch CC2 in."""
    lines = {line.split()[0]: line.split() for line in element_lines(subcircuit(rendered, "fgamp"))}
    gates = {name: words[2] for name, words in lines.items() if words[-1] != "fgquad" and words[0][1] == "M"}
    assert gates["XMCN_1"] == gates["XMIN_1"] == gates["XMIP_1"] == "rstg"
    assert gates["XMCP_1"] == "rstgb"
    assert [name for name, words in lines.items() if "rst" in words[1:-1] and words[-1] != "fgquad"] == []


@pytest.mark.parametrize("corners, message", [("ss_cold,tt_cold", "tt_cold"), ("ff_hot", "no ss_cold")])
def test_loop_corners_refused_before_any_run(tmp_path, capsys, corners, message):
    code = block.main(["--design", str(ROOT / "designs" / "fgamp.toml"), "--out", str(tmp_path / "out"),
                       "--pending", str(ROOT / "signoff" / "pending"), "--loop-corners", corners])
    assert code == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_range_against_hand(tmp_path):
    """VBC after a reset at 0.60 V and a move to input CM 0.8 V at sf 125 C, against
    VFG* - (w_in / w_bc)(Vcm - Vcm,reset) of the hand equations with the schematic's weights."""
    point = design_module.load(ROOT / "designs" / "fgamp.toml")
    corner = spice.corner("sf_hot", ROOT / spice.LIMITS)
    figures = block.run_range(point, corner, tmp_path, 0.60, 0.80)
    hand = equations.corner_figures(point, devices.load(), corner).vbc_v[(0.60, 0.8)]
    print(f"VBC {figures['vbc_v']:.4f} V, by hand {hand:.4f} V")
    assert figures["vbc_v"] == pytest.approx(hand, abs=0.01)
    assert figures["vbc_v"] < figures["vbc_reset_v"] - 0.25


@pytest.mark.parametrize("text", ["0", "4"])
def test_jobs_outside_the_machine_rule_fail(text, capsys):
    with pytest.raises(SystemExit):
        block.main(["--jobs", text])
    assert "ngspice runs at once" in capsys.readouterr().err
