import math
from pathlib import Path

import pytest

from asaku import design as design_module, devices, equations, netlist, offset, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "spice" / "fgamp.spice"


def case(name):
    return (CASES / f"offset_{name}.spice").read_text()


def span(lines, name):
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(i for i in range(start, len(lines)) if lines[i].split()[:1] == [".ends"])
    return start, end


# netlist copy

def test_every_ma1_finger_gated_from_the_offset_net(design):
    original = NETLIST.read_text()
    edited = offset.offset_netlist(original, -1e-3, design).splitlines()
    start, end = span(edited, "fgamp")

    fingers = [line.split() for line in edited if line.split()[:1] and line.split()[0].startswith("XMA1_")]
    assert [words[0] for words in fingers] == [f"XMA1_{index + 1}" for index in range(design["MA1"].fingers)]
    assert all(words[2] == "vref_os" for words in fingers)

    sources = [i for i, line in enumerate(edited) if line.split()[:1] == ["Vos"]]
    assert len(sources) == 1 and start < sources[0] < end
    assert edited[sources[0]].split()[1:] == ["vref_os", "vref", "-0.001"]
    assert float(edited[sources[0]].split()[3]) == -1e-3


def test_nothing_else_changes(design):
    original = NETLIST.read_text()
    edited = offset.offset_netlist(original, 1e-3, design)
    restored = [line.replace(" vref_os ", " vref ") for line in edited.splitlines()
                if line.split()[:1] != ["Vos"] and not line.startswith("* offset of A")]
    assert restored == original.splitlines()
    assert "vref_os" not in original


@pytest.mark.parametrize("name, message", [
    ("no_ma1", "no MA1 in fgamp"),
    ("one_ma1", "1 MA1 lines in fgamp, and .* gives it 8 fingers"),
    ("gate_elsewhere", "XMA1_2 has its gate on vbp, not vref"),
    ("no_fgamp", "0 .subckt fgamp"),
])
def test_refusals(design, name, message):
    with pytest.raises(offset.OffsetError, match=message):
        offset.offset_netlist(case(name), 1e-3, design)


def test_refusal_is_a_spice_error(design):
    with pytest.raises(spice.SpiceError):
        offset.offset_netlist(case("no_ma1"), 1e-3, design)


def test_finger_count_from_the_design_point(write_variant):
    point = design_module.load(write_variant({"device": {"MA1": {"fingers": 1}}}))
    assert "vref_os" in offset.offset_netlist(case("one_ma1"), 1e-3, point)
    with pytest.raises(offset.OffsetError, match="8 MA1 lines"):
        offset.offset_netlist(NETLIST.read_text(), 1e-3, point)


@pytest.mark.parametrize("volts", [math.nan, math.inf, "1m", True])
def test_offset_must_be_a_number(design, volts):
    with pytest.raises(offset.OffsetError, match="not a number"):
        offset.offset_netlist(NETLIST.read_text(), volts, design)


def test_offset_net_already_taken(design):
    text = NETLIST.read_text().replace("XMA2_1 a2 x tail", "XMA2_1 a2 vref_os tail")
    with pytest.raises(offset.OffsetError, match="already has a net vref_os"):
        offset.offset_netlist(text, 1e-3, design)


# slopes

LOW = {"ipair_reset_ua": 30.0, "idd_reset_ua": 35.0, "ipair_ua": 28.0, "idd_ua": 33.0}
HIGH = {"ipair_reset_ua": 25.0, "idd_reset_ua": 29.5, "ipair_ua": 27.5, "idd_ua": 32.4}
FALLING = {("reset", "pair"): -2.5, ("reset", "supply"): -2.75, ("release", "pair"): -0.25,
           ("release", "supply"): -0.3}


def test_falling_slopes():
    found = offset.slopes({-1e-3: LOW, 1e-3: HIGH})
    assert found == pytest.approx(FALLING, rel=1e-12)


def test_rising_slopes_and_run_order():
    found = offset.slopes({1e-3: LOW, -1e-3: HIGH})
    assert found == pytest.approx({key: -value for key, value in FALLING.items()}, rel=1e-12)


@pytest.mark.parametrize("value", [None, math.nan])
def test_slope_needs_every_figure(value):
    high = dict(HIGH)
    if value is None:
        del high["idd_ua"]
    else:
        high["idd_ua"] = value
    with pytest.raises(offset.OffsetError, match="no figure idd_ua"):
        offset.slopes({-1e-3: LOW, 1e-3: high})


def test_slope_needs_two_runs():
    with pytest.raises(offset.OffsetError, match="needs two"):
        offset.slopes({1e-3: LOW})


# hand figures

def test_hand_slope_at_100_kohm():
    assert offset.hand_slope(8, 100e3, "pair") == pytest.approx(-0.08, rel=1e-9)
    assert offset.hand_slope(8, 100e3, "supply") == pytest.approx(-0.09, rel=1e-9)


def test_hand_slopes_at_tt(design):
    table, corner = devices.load(), spice.corner("tt", ROOT / spice.LIMITS)
    rx = equations.resistance(table, corner, design["RX"].l)
    hand = offset.hand_slopes(design, table, corner)
    assert hand[("release", "pair")] == pytest.approx(-8 / rx * 1e3, rel=1e-9)
    assert hand[("reset", "supply")] == pytest.approx(-9 / rx * 1e3, rel=1e-9)
    assert rx == pytest.approx(99e3, rel=0.02)


# comparison

@pytest.mark.parametrize("measured, expected", [
    (-1.29, True), (-1.31, False), (-0.71, True), (-0.69, False), (0.9, False), (0.0, False)])
def test_thirty_percent(measured, expected):
    assert offset.holds(measured, -1.0) is expected


def test_compare_needs_both_sides():
    hand = dict(FALLING)
    measured = dict(FALLING)
    del measured[("reset", "supply")]
    with pytest.raises(offset.OffsetError, match="reset supply"):
        offset.compare(measured, hand)


def test_report_row():
    compared = offset.compare({("release", "pair"): -0.3}, {("release", "pair"): -0.24})
    assert "| release | pair | -0.300 | -0.240 | 1.25 | holds |" in offset.report(compared)


@pytest.mark.parametrize("scale, listed, code", [
    (1.0, [], 0), (0.5, [], 1), (0.5, ["reset_pair", "reset_supply", "release_pair", "release_supply"], 0),
    (1.0, ["reset_pair"], 1),
])
def test_exit_status(monkeypatch, capsys, tmp_path, scale, listed, code):
    """The measured runs stand in as hand slopes times scale; listed misses pass, a listed item that holds fails."""
    point = design_module.load(ROOT / "designs" / "fgamp.toml")
    corner = spice.corner("tt", ROOT / spice.LIMITS)
    hand = offset.hand_slopes(point, devices.load(), corner)
    runs = {-1e-3: {name: 10.0 for name in offset.FIGURES.values()},
            1e-3: {name: 10.0 + 2 * scale * hand[key] for key, name in offset.FIGURES.items()}}
    monkeypatch.setattr(offset, "measure", lambda *args, **kwargs: runs)
    monkeypatch.chdir(ROOT)
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{offset.KEY}:{key} listed\n" for key in listed))
    assert offset.main(["--out", str(tmp_path), "--pending", str(pending)]) == code
    assert ("| miss |" in capsys.readouterr().out) is (scale != 1.0)


# against ngspice at tt

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    point = design_module.load(ROOT / "designs" / "fgamp.toml")
    corner = spice.corner("tt", ROOT / spice.LIMITS)
    runs = offset.measure(point, corner, tmp_path_factory.mktemp("offset"))
    return offset.slopes(runs), offset.hand_slopes(point, devices.load(), corner)


@pytest.mark.ngspice
@pytest.mark.parametrize("figure", ["pair", "supply"])
def test_slopes_against_hand(measured, figure):
    found, hand = measured
    release, reset = found[("release", figure)], found[("reset", figure)]
    print(f"{figure}: release {release:.3f} against {hand[('release', figure)]:.3f}, "
          f"reset {reset:.3f} against {hand[('reset', figure)]:.3f} uA/mV")
    assert release < 0 and offset.holds(release, hand[("release", figure)])
    assert reset < 0 and offset.holds(reset, hand[("reset", figure)])


@pytest.mark.ngspice
def test_slopes_within_the_plan_limit(measured):
    found, _ = measured
    assert all(abs(found[(phase, "pair")]) <= offset.LIMIT_UA_PER_MV for phase in ("reset", "release")), found


@pytest.mark.ngspice
def test_failed_run_names_its_log(monkeypatch, capsys, tmp_path):
    rendered = netlist.render

    def broken(point, cell):
        return rendered(point, cell).replace(".ends fgamp", "Xbroken a b nokit_cell\n.ends fgamp")

    monkeypatch.setattr(netlist, "render", broken)
    monkeypatch.chdir(ROOT)
    assert offset.main(["--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert str(tmp_path / "vos_minus_1mv" / "run.log") in error
    assert str(tmp_path / "vos_plus_1mv" / "run.log") in error
