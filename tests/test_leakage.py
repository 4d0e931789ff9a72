import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from asaku import kit, leakage, spice
from asaku.layout import junctions

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "fgamp.limits.toml"
CASES = Path(__file__).resolve().parent / "cases"
# runs ngspice; ngspice is on PATH in CI, so these never skip
ngspice = pytest.mark.ngspice

# a standard-Vt switch at S1's size as drawn, at the level of a floating gate (the cut-down card of
# tests/cases is one of this model's bins)
MODEL, W, L = "nfet_01v8", 0.42, 0.5
DRAWN = junctions.finger(W, L, strips_pass_gate=True)
BIAS = 0.5
HOT = [each.name for each in spice.corners(LIMITS) if each.temp == 125]
# The hand equation is the model's own, so each figure agrees with ngspice far better than 1%. That catches
# what the factor of 2 on the sum lets through: the area is a third of the drawn leakage, so a doubled area
# moves the sum by only 1.4.
CLOSE = 0.01


def corner(name):
    return spice.corner(name, LIMITS)


def hand(corner, values=DRAWN, temperature=None, bias=BIAS, model=MODEL):
    junction = leakage.junction(model, W, L, corner)
    temperature = corner.temp if temperature is None else temperature
    return leakage.drain_leakage(junction, values["ad"], values["pd"], bias, temperature)


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    """ngspice's drain leakage (A) of the switch at a corner with the given junctions, each run once."""
    folder = tmp_path_factory.mktemp("leakage")
    runs = {}

    def run(corner, values=DRAWN, bias=BIAS, model=MODEL):
        key = (corner, tuple(values.items()), bias, model)
        if key not in runs:
            deck = leakage.deck(corner, model, W, L, values, bias)
            name = f"{corner.name}_{corner.temp:g}_{len(runs)}"
            runs[key] = spice.run(deck, folder / name, expect=["leak_pa"])["leak_pa"] * 1e-12
        return runs[key]
    return run


@pytest.fixture
def fake_kit(tmp_path):
    """A kit tree holding the cut-down card of tests/cases and its tt parameter file. Returns a function that
    writes the card, with each (old, new) replacement made, and gives the PDK root."""
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "leakage_parameters_tt.spice", folder / "parameters_fet_tt.spice")

    def write(*changes):
        text = (CASES / "leakage_card.spice").read_text()
        for old, new in changes:
            assert old in text, old
            text = text.replace(old, new)
        (folder / "models_fet.spice").write_text(text)
        return tmp_path
    return write


# the kit's own card

def test_reads_the_bins_of_the_kit():
    junction = leakage.junction(MODEL, W, L, corner("tt"))
    assert junction.area_density == pytest.approx(2.75e-3 * 1e-12)
    assert junction.sidewall_density == pytest.approx(6e-10 * 1e-6)
    assert junction.gate_edge_density == 0
    assert (junction.emission, junction.temperature_exponent, junction.tnom) == (1.2928, 2.0, 30.0)
    assert (junction.perimeter_mode, junction.weff_cj, junction.breakdown) == (1, pytest.approx(0.42), 11.7)


def test_at_tnom_the_drain_sums_area_and_field_sidewall():
    junction = leakage.junction(MODEL, W, L, corner("tt"))
    # 2.75e-3 A/m2 on 0.1386 um2 and 6e-10 A/m on 1.5 - 0.42 um, at full reverse bias
    expected = 2.75e-3 * 0.1386e-12 + 6e-10 * 1.08e-6
    assert leakage.drain_leakage(junction, 0.1386, 1.5, 5.0, 30.0) == pytest.approx(expected, rel=1e-9)
    assert leakage.density_factor(junction, 30.0) == 1


@pytest.mark.parametrize("pd, raises", [(0.42, False), (0.419, True)])
def test_perimeter_must_hold_the_gate_edge(pd, raises):
    junction = leakage.junction(MODEL, W, L, corner("tt"))
    if raises:
        with pytest.raises(leakage.LeakageError, match="negative"):
            leakage.drain_leakage(junction, 0.1386, pd, BIAS, 125)
    else:
        assert leakage.drain_leakage(junction, 0.1386, pd, BIAS, 125) > 0


def test_no_junction_has_no_hand_figure():
    junction = leakage.junction(MODEL, W, L, corner("tt"))
    with pytest.raises(leakage.LeakageError, match="no drain junction"):
        leakage.drain_leakage(junction, 0.0, W, BIAS, 125)


@pytest.mark.parametrize("bias, raises", [(0.0, False), (-0.01, True), (10.7, False), (10.71, True)])
def test_bias_stays_clear_of_breakdown(bias, raises):
    junction = leakage.junction(MODEL, W, L, corner("tt"))
    if raises:
        with pytest.raises(leakage.LeakageError, match="reverse bias"):
            leakage.drain_leakage(junction, 0.1386, 1.5, bias, 125)
    else:
        assert leakage.drain_leakage(junction, 0.1386, 1.5, bias, 125) >= 0


@pytest.mark.parametrize("hand_figure, simulated, holds", [
    (1.99, 1.0, True), (2.01, 1.0, False), (1.0, 1.99, True), (1.0, 2.01, False),
    (-1.0, 1.0, False), (1.0, -1.0, False), (1.0, 0.0, False), (math.nan, 1.0, False), (1.0, math.inf, False),
])
def test_agreement_limit(hand_figure, simulated, holds):
    assert leakage.agrees(hand_figure * 1e-12, simulated * 1e-12) is holds


# a cut-down card in a kit tree of its own

def test_cut_down_card_reads_its_corner_parameter(fake_kit):
    root = fake_kit()
    junction = leakage.junction(MODEL, W, L, corner("tt"), pdk_root=root)
    assert junction.area_density == pytest.approx(2.75e-15)
    assert junction == replace(leakage.junction(MODEL, W, L, corner("tt")), card=junction.card)


def test_drain_side_parameter_overrides_the_source_side(fake_kit):
    root = fake_kit(("tnom = 30\n", "tnom = 30 jsd = 5.5E-3\n"))
    assert leakage.junction(MODEL, W, L, corner("tt"), pdk_root=root).area_density == pytest.approx(5.5e-15)


def test_missing_model_file_raises(tmp_path):
    with pytest.raises(kit.KitError, match="no models_fet.spice"):
        leakage.junction(MODEL, W, L, corner("tt"), pdk_root=tmp_path)


@pytest.mark.parametrize("changes, message", [
    ([("jsws = 6E-10 ", "")], "no jsws"),
    ([("njs = 1.2928", "njs = 1.29x")], "njs = 1.29x is neither a number"),
    ([("jss = {sw_leakage_jss}", "jss = {sw_nokit_jss}")], "sw_nokit_jss"),
    ([("jss = {sw_leakage_jss}", "jss = {2*sw_leakage_jss}")], "neither a number nor a corner parameter"),
    ([("tempmod = 0", "tempmod = 2")], "tempmod 2"),
    ([("wlc = 0", "wlc = 1E-8")], "nonzero wlc"),
    ([("dwc = 0 ", "")], "no dwj or dwc"),
    ([("lmax = 1E-6", "lmax = 1E-6x")], "lmax"),
    ([(".ends sky130_fd_pr__nfet_01v8\n", "")], "has no .ends"),
    ([("Msky130_fd_pr__nfet_01v8", "* Msky130_fd_pr__nfet_01v8")], "no single transistor line"),
    ([(".model nshort_model.", ".model other_model.")], "no bins of nshort_model"),
], ids=["missing", "garbled", "unknown-corner-parameter", "expression", "tempmod", "width-term", "no-dwc",
        "garbled-bin", "no-ends", "no-transistor", "no-bins"])
def test_broken_card_raises(fake_kit, changes, message):
    root = fake_kit(*changes)
    with pytest.raises(kit.KitError, match=message):
        leakage.junction(MODEL, W, L, corner("tt"), pdk_root=root)


def test_bins_at_an_edge_must_agree(fake_kit):
    root = fake_kit(("tnom = 30\n.ends", "tnom = 27\n.ends"))
    with pytest.raises(kit.KitError, match="nshort_model.1, nshort_model.2 hold .* differ"):
        leakage.junction(MODEL, W, L, corner("tt"), pdk_root=root)
    # inside one bin only, the other does not matter
    assert leakage.junction(MODEL, W, 0.6, corner("tt"), pdk_root=root).card == "nshort_model.1"


@pytest.mark.parametrize("w, l", [(0.41, 0.5), (0.42, 1.01), (0.42, 0.24)])
def test_size_outside_every_bin_raises(fake_kit, w, l):
    with pytest.raises(kit.KitError, match="no bin"):
        leakage.junction(MODEL, w, l, corner("tt"), pdk_root=fake_kit())


def test_unknown_model_raises():
    with pytest.raises(kit.KitError, match="no single subcircuit sky130_fd_pr__nfet_nokit"):
        leakage.junction("nfet_nokit", W, L, corner("tt"))


# against ngspice

@ngspice
@pytest.mark.parametrize("name", HOT)
@pytest.mark.parametrize("switch", ["standard", "S1"])
def test_hot_corner_against_ngspice(simulate, design, name, switch):
    """The standard-Vt card of the tests above, and the design point's S1 (low Vt) at the same size."""
    model = MODEL if switch == "standard" else design["S1"].type
    assert (design["S1"].w, design["S1"].l) == (W, L)
    hot = corner(name)
    by_hand, simulated = hand(hot, model=model), simulate(hot, model=model)
    print(f"{name}: {model} drain leakage {by_hand * 1e12:.4g} pA by hand, {simulated * 1e12:.4g} pA by ngspice")
    assert leakage.agrees(by_hand, simulated)
    assert by_hand == pytest.approx(simulated, rel=CLOSE)


@ngspice
@pytest.mark.parametrize("values", [
    pytest.param({"ad": DRAWN["ad"], "as": DRAWN["as"], "pd": W, "ps": W}, id="area"),
    pytest.param({"ad": 0.0, "as": 0.0, "pd": DRAWN["pd"], "ps": DRAWN["ps"]}, id="sidewall"),
])
def test_each_term_alone_against_ngspice(simulate, values):
    hot = corner("ss_hot")
    assert hand(hot, values) == pytest.approx(simulate(hot, values), rel=CLOSE)


@ngspice
def test_bias_term_against_ngspice(simulate):
    """At 20 mV the junction carries about a third of its saturation current, which shows the bias term
    that is close to 1 at the floating gates' level."""
    hot = corner("ss_hot")
    assert hand(hot, bias=0.02) == pytest.approx(simulate(hot, bias=0.02), rel=CLOSE)
    assert hand(hot, bias=0.02) < 0.5 * hand(hot)


@ngspice
def test_zero_junction_area_leaks_far_less(simulate):
    """The kit subcircuit's zero area leaves BSIM4 its fixed 1e-14 A saturation current, far below the
    leakage of the drawn drain at 125 C."""
    hot = corner("ss_hot")
    bare = simulate(hot, {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
    print(f"ss_hot: {bare * 1e12:.4g} pA with zero junctions, {hand(hot) * 1e12:.4g} pA by hand as drawn")
    assert 0 < bare < hand(hot) / 100
    assert not leakage.agrees(hand(hot), bare)


@ngspice
def test_temperature_term_against_ngspice(simulate):
    typical = corner("tt")
    hot = replace(typical, temp=125.0)
    by_hand = hand(hot) / hand(typical)
    simulated = simulate(hot) / simulate(typical)
    print(f"tt: {hand(typical) * 1e15:.4g} fA by hand, {simulate(typical) * 1e15:.4g} fA by ngspice at 27 C, "
          f"125 C over 27 C {by_hand:.4g} by hand, {simulated:.4g} by ngspice")
    assert leakage.agrees(by_hand, simulated)
    assert hand(typical) == pytest.approx(simulate(typical), rel=CLOSE)
    # a hand figure 10 K off at 125 C is already out
    assert not hand(hot, temperature=115.0) == pytest.approx(simulate(hot), rel=CLOSE)
