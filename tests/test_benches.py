import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from asaku import benches, spice

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = HERE / "cases"
NETLIST = ROOT / "build" / "spice" / "fgamp.spice"
POINT = ROOT / "build" / "spice" / "fgamp_point.spice"
RUNS = ROOT / "build" / "tests" / "benches"
CORNER = "ff_hot"

# held-reset figures at the op and from the ac runs
OP = ("rst_v", "rsw_gohm", "hold_gohm", "ipair_ua", "pair_pct", "vbc_v", "fg1_mv", "fg2_mv")
GAINS = ("adm_db", "acm_db", "cmrr_db", "cmrr_dm_db", "bw_mhz", "adm_phase_deg", "acm_phase_deg")

# figures each deck must give at a good point
FIGURES = {
    "smallsig": OP + GAINS,
    "cmsweep": ("t_lo", "t_hi", "ipair_lo_ua", "ipair_hi_ua", "vbc_lo_v", "vbc_hi_v", "ipair_dev_pct", "idd_ua",
                "t_ref", "ipair_ref_ua", "ipair_flat_pct"),
    "startup": ("ipair_ua", "ipair_reset_ua", "idd_ua", "idd_reset_ua", "vbc_v", "vbc_reset_v",
                "x_v", "vref_v", "ipair_dev_pct", "vx_offset_mv", "settle_us", "reset_needed_us",
                "fg1_reset_mv", "fg2_reset_mv", "fg_reset_mv", "fg_settle_us"),
}

# lines of smallsig.sp that the patched copies change
# the servo's level, scaled by a case to move the switch against its own target
TARGET = "let ltarget = log10(hold_ohm)\n"
READING = "let {gate}_mv = (v(xdut.xquad.{gate}) - v(xdut.vbc)) * 1e3"
PAIR_READING = "let pair_pct = (ipair_ua / ($ipair_reset * 1e6) - 1) * 100"

# Each case moves the pair current or the gates (by an offset added to the reading) or the switch (through
# its resistance target) to just past or just inside a void limit. A case
# counts only if the printed figures land in its bands.
HELD = {
    "pair_11_high": ({"pair": 11.0}, {"pair_pct": (10.0, 12.0)}, "pair current"),
    "pair_9_high": ({"pair": 9.0}, {"pair_pct": (8.0, 10.0)}, None),
    "pair_11_low": ({"pair": -11.0}, {"pair_pct": (-12.0, -10.0)}, "pair current"),
    "pair_9_low": ({"pair": -9.0}, {"pair_pct": (-10.0, -8.0)}, None),
    # Run at tt, where the target is 20 GOhm, so that the window is 3 to 100 GOhm. At 125 C the target
    # falls with the junction leakage (test_held_reset_nominal).
    "switch_under_0.15": ({"switch": 0.147, "corner": "tt"}, {"rsw_gohm": (2.9, 3.0), "hold_gohm": (19.99, 20.01)}, "switch"),
    "switch_over_0.15": ({"switch": 0.153, "corner": "tt"}, {"rsw_gohm": (3.0, 3.1)}, None),
    "switch_under_5": ({"switch": 4.95, "corner": "tt"}, {"rsw_gohm": (99.0, 100.0)}, None),
    "switch_over_5": ({"switch": 5.05, "corner": "tt"}, {"rsw_gohm": (100.0, 102.0)}, "switch"),
    "fg1_over_50": ({"fg1": 50.2, "fg2": -49.8}, {"fg1_mv": (50.0, 50.4), "fg2_mv": (-50.0, -49.6)}, "gate"),
    "fg2_over_50": ({"fg1": 49.8, "fg2": -50.2}, {"fg1_mv": (49.6, 50.0), "fg2_mv": (-50.4, -50.0)}, "gate"),
    "gates_under_50": ({"fg1": 49.8, "fg2": -49.8}, {"fg1_mv": (49.6, 50.0), "fg2_mv": (-50.0, -49.6)}, None),
}


class Run:
    def __init__(self, figures, log):
        self.figures = figures
        self.log = log

    def voids(self):
        return [line.strip() for line in self.log.splitlines() if line.strip().startswith("void:")]


def bench(name, run_name, folder=benches.BENCHES, params=None, expect=(), corner=CORNER):
    text = benches.render(name, spice.corner(corner), NETLIST, POINT, params, folder=folder)
    figures = spice.run(text, RUNS / run_name, expect)
    return Run(figures, (RUNS / run_name / "run.log").read_text())


def patched(folder, moves, nominal):
    text = (benches.BENCHES / "smallsig.sp").read_text()
    for change, value in moves.items():
        if change == "corner":
            continue
        if change == "switch":
            assert text.count(TARGET) == 1, f"smallsig.sp does not set the switch level by {TARGET!r}"
            text = text.replace(TARGET, f"let ltarget = log10(hold_ohm * {value})\n")
        else:
            line, reading = (PAIR_READING, "pair_pct") if change == "pair" else (READING.format(gate=change),
                                                                                change + "_mv")
            assert text.count(line) == 1, f"smallsig.sp no longer reads {reading} as {line!r}"
            text = text.replace(line, f"{line} + {value - nominal.figures[reading]!r}")
    folder.mkdir(parents=True)
    (folder / "smallsig.sp").write_text(text)
    return folder


def held(name, nominal, decks, moves=None, expect=()):
    moves = moves or HELD[name][0]

    # The nominal run is handed to the pool first, so a case waiting on it never blocks a queued run.
    nominal = nominal.result()
    return bench("smallsig", name, folder=patched(decks / name, moves, nominal), expect=expect,
                 corner=moves.get("corner", CORNER))


def declared(text):
    """Names a deck prints, or measures with find or when. A max or min meas adds its time to the line,
    so it is no figure."""
    names = re.findall(r"(?im)^\s*meas\s+\w+\s+(\w+)\s+(?:find|when)\b", text)
    for line in re.findall(r"(?im)^\s*print\s+(.+)$", text):
        names += line.split()
    return {name.lower() for name in names}


def render_case(name, folder=CASES):
    return benches.render(name, spice.corner(CORNER), NETLIST, POINT, folder=folder)


# ngspice runs, two at a time

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    decks = tmp_path_factory.mktemp("decks")
    pool = ThreadPoolExecutor(max_workers=2)
    found = {name: pool.submit(bench, name, name) for name in FIGURES}
    found["void_expect"] = pool.submit(held, "void_expect", found["smallsig"], decks, {"pair": -50.0}, GAINS)
    for name in HELD:
        found[name] = pool.submit(held, name, found["smallsig"], decks)
    yield found
    pool.shutdown(cancel_futures=True)


# held reset at the void limits

@pytest.mark.parametrize("name", HELD)
def test_held_reset_void_limits(runs, name):
    _, bands, reason = HELD[name]
    run = runs[name].result()
    for figure, (low, high) in bands.items():
        assert low < run.figures[figure] < high, f"the case missed its band: {figure} = {run.figures[figure]}"

    if reason:
        assert len(run.voids()) == 1 and reason in run.voids()[0], run.voids()
        assert not set(GAINS) & set(run.figures)
    else:
        assert run.voids() == []
        assert set(GAINS) <= set(run.figures)


def test_held_reset_nominal(runs):
    run = runs["smallsig"].result()
    assert run.voids() == []
    # at 125 C the gate's junction leakage sets the target, for 10 mV across the switch
    assert 0.3 < run.figures["hold_gohm"] < 5
    assert 0.15 < run.figures["rsw_gohm"] / run.figures["hold_gohm"] < 5
    assert max(abs(run.figures["fg1_mv"]), abs(run.figures["fg2_mv"])) < 15
    assert abs(run.figures["pair_pct"]) < 10
    assert max(abs(run.figures["fg1_mv"]), abs(run.figures["fg2_mv"])) < 50


def test_void_run_fails_its_expected_figures(runs):
    with pytest.raises(spice.SpiceError, match="no figure adm_db"):
        runs["void_expect"].result()
    assert "void: the pair current" in (RUNS / "void_expect" / "run.log").read_text()


# each deck's figures at one corner

@pytest.mark.parametrize("name", FIGURES)
def test_deck_figures(runs, name):
    figures = runs[name].result().figures
    expected = set(FIGURES[name]) | declared((benches.BENCHES / f"{name}.sp").read_text())
    assert sorted(expected - set(figures)) == []
    assert all(math.isfinite(figures[each]) for each in expected)


# the start-up deck's gate readings, on a stub whose gates step to set offsets from VBC

def stub_startup(folder, **offsets):
    point = folder / benches.POINT
    point.write_text("* stub point\n.param ipair_nominal_ua=24 ibias_ua=2\n")
    deck = benches.render("startup", spice.corner(CORNER), CASES / "startup_stub.spice", point, offsets)
    return spice.run(deck, folder / "run", expect=("fg1_reset_mv", "fg2_reset_mv", "fg_reset_mv", "fg_settle_us"))


# The step to the final offset takes 1 ns, so a gate that ends inside the band settles about 1 ns after fgN_us.
# The deck counts gate times from the end of its 100 ns supply ramp, and takes the release (2 us) for a gate outside.
@pytest.mark.parametrize("offsets, largest, settled", [
    ({"fg1_mv": 0.8, "fg2_mv": -0.3, "fg1_us": 1.2, "fg2_us": 1.5}, 0.8, 1.4),
    ({"fg1_mv": 0.3, "fg2_mv": -0.8, "fg1_us": 1.5, "fg2_us": 1.2}, 0.8, 1.4),
    ({"fg1_mv": -0.6, "fg2_mv": 0.2, "fg1_us": 1.6, "fg2_us": 1.1}, 0.6, 1.5),
    ({"fg1_mv": 0.2, "fg2_mv": 0.6, "fg1_us": 1.1, "fg2_us": 1.6}, 0.6, 1.5),
    ({"fg1_mv": 0.99, "fg2_mv": -0.99, "fg1_us": 1.7, "fg2_us": 1.3}, 0.99, 1.6),
    ({"fg1_mv": 1.01, "fg2_mv": 0.0, "fg1_us": 1.2, "fg2_us": 1.3}, 1.01, 2.0),
    ({"fg1_mv": 0.0, "fg2_mv": -1.01, "fg1_us": 1.3, "fg2_us": 1.2}, 1.01, 2.0),
    ({"fg1_mv": 14.0, "fg2_mv": 14.0, "fg1_us": 0.5, "fg2_us": 0.5}, 14.0, 2.0),
], ids=["fg1_larger", "fg2_larger", "fg1_later", "fg2_later", "inside", "fg1_outside", "fg2_outside", "short"])
def test_startup_gate_readings(tmp_path, offsets, largest, settled):
    figures = stub_startup(tmp_path, **offsets)
    assert (figures["fg1_reset_mv"], figures["fg2_reset_mv"]) == pytest.approx((offsets["fg1_mv"], offsets["fg2_mv"]),
                                                                               abs=1e-6)
    assert figures["fg_reset_mv"] == pytest.approx(largest, abs=1e-6)
    assert figures["fg_settle_us"] == pytest.approx(settled, abs=0.002)
    # a gate still outside the band at release gives no crossing time of its own
    assert ("fg_settle_s" in figures) is (largest <= 1)


def test_startup_gates_that_never_leave_the_band_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="fg_settle_s .* failed"):
        stub_startup(tmp_path, peak_mv=0.5, fg1_mv=0.2, fg2_mv=-0.2)


# figures read from a log

@pytest.mark.parametrize("line, name, value", [
    ("adm_db = 1.4294958463e+01", "adm_db", 14.294958463),
    ("adm                 =  5.184988e+00", "adm", 5.184988),
    ("acm_deg             =  -1.359112e+02", "acm_deg", -135.9112),
    ("ADM_DB = .5", "adm_db", 0.5),
    ("adm_db=+3.", "adm_db", 3.0),
])
def test_figure_lines(line, name, value):
    assert spice.figures(line) == {name: value}


@pytest.mark.parametrize("line", [
    "adm_db = 1.2.3", "adm_db = nan", "adm_db = -nan", "adm_db = inf", "adm_db = 1e", "adm_db = 1e+",
    "adm_db = 1.2e+01 dB", "adm_db = 1,2", "adm_db = 1 2", "adm_db = 0x1f", "adm_db = --1", "adm_db =",
])
def test_garbled_figure_lines(line):
    assert spice.figures(line) == {}


def test_overflowing_figure():
    assert "adm_db" not in spice.figures("adm_db = 1e999")


def test_figure_in_other_digits():
    assert "adm_db" not in spice.figures("adm_db = \u0661\u0662")


def test_figure_printed_twice():
    with pytest.raises(spice.SpiceError, match="adm_db printed twice"):
        spice.figures("adm_db = 1\nadm_db = 2\n")


def test_missing_and_garbled_figures_fail(tmp_path):
    deck = (CASES / "benches_figures.sp").read_text()
    assert spice.run(deck, tmp_path / "good", expect=["good_ma"]) == {"good_ma": pytest.approx(1.0)}

    for name in ("adm_db", "acm_db", "bw_mhz", "cmrr_db"):
        with pytest.raises(spice.SpiceError, match=f"no figure {name}"):
            spice.run(deck, tmp_path / name, expect=["good_ma", name])


# decks render refuses

def test_render_plain_case():
    text = render_case("benches_plain")
    lines = text.splitlines()
    assert lines[0].startswith("* benches_plain:")
    assert f".include {NETLIST.as_posix()}" in lines
    assert f".include {POINT.as_posix()}" in lines
    assert lines[-3:] == [".param cload=100f", "Cload out 0 {cload}", ".end"]


def test_render_params_last():
    text = benches.render("benches_plain", spice.corner(CORNER), NETLIST, POINT,
                          {"ipair_nominal_ua": 25}, folder=CASES)
    assert text.splitlines()[-2:] == [".param ipair_nominal_ua=25", ".end"]


@pytest.mark.parametrize("name, message", [
    ("benches_include_none", "includes nothing"),
    ("benches_include_other", "fgquad.spice"),
    ("benches_include_only_other", "fgquad.spice"),
    ("benches_include_twice", "fgamp_point.spice, .*fgamp_point.spice"),
])
def test_render_refuses_other_includes(name, message):
    with pytest.raises(benches.BenchError, match=message):
        render_case(name)


# ngspice reads each of these forms as an include as well
@pytest.mark.parametrize("name", [
    "benches_inc_short", "benches_lib_section", "benches_include_indented", "benches_include_spaced",
    "benches_include_comment",
])
def test_render_refuses_other_include_forms(name):
    with pytest.raises(benches.BenchError):
        render_case(name)


@pytest.mark.parametrize("name", ["benches_no_end", "benches_end_early"])
def test_render_refuses_deck_without_end(name):
    with pytest.raises(benches.BenchError, match="does not end with .end"):
        render_case(name)


@pytest.mark.parametrize("folder", [benches.BENCHES, CASES])
def test_render_missing_deck(folder):
    with pytest.raises(benches.BenchError, match=r"no bench deck .*nosuch\.sp"):
        render_case("nosuch", folder)


def test_nominal_from_the_point(tmp_path):
    point = tmp_path / "point.spice"
    point.write_text("* point\n.param ipair_nominal_ua=28 ibias_ua=2 sw_w=0.42 sw_l=0.5\n")
    assert benches.nominal_ua(point) == 28.0
    point.write_text("* point\n.param ibias_ua=2\n")
    with pytest.raises(benches.BenchError, match="no ipair_nominal_ua"):
        benches.nominal_ua(point)


def test_smallsig_switch_copy_is_s1(design):
    """smallsig's copy of the reset switch names its model in the deck, which cannot take it from the point."""
    models = set(re.findall(r"sky130_fd_pr__(\w+)", (benches.BENCHES / "smallsig.sp").read_text()))
    assert models == {design["S1"].type}
