import math
import re
import shutil
from fractions import Fraction
from pathlib import Path

import pytest

from asaku import coupling, devices, kit, parasitics, spice
from asaku import design as design_module
from asaku.coupling import CouplingError

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = HERE / "cases"
RUNS = ROOT / "build" / "tests" / "coupling"

# MIM plates of the design point with the kit's typical dw of 0.15 um, 2 fF/um2
CIN_NOM = 2.0 * 21.15 ** 2
CBC_NOM = 2.0 * 17.15 ** 2


@pytest.fixture
def stand_in():
    return devices.load(CASES / "coupling_devices")


@pytest.fixture
def wiring():
    return parasitics.read_table(CASES / "coupling_parasitics.csv")


@pytest.fixture
def tt():
    return spice.corner("tt")


def failure(function, *arguments, **options):
    with pytest.raises(CouplingError) as caught:
        function(*arguments, **options)
    return str(caught.value)


# weights of one gate

def test_one_input():
    assert coupling.weights({"a": 3.0}, 1.0) == {"a": 0.75}


def test_two_inputs():
    assert coupling.weights({"a": 2.0, "b": 1.0}, 1.0) == {"a": 0.5, "b": 0.25}


def test_three_inputs():
    found = coupling.weights({"a": 1.0, "b": 2.0, "c": 3.0}, 4.0)
    assert found == pytest.approx({"a": 0.1, "b": 0.2, "c": 0.3}, rel=1e-12)


def test_fractions_stay_exact():
    assert coupling.weights({"a": Fraction(1, 3)}, Fraction(2, 3)) == {"a": Fraction(1, 3)}


@pytest.mark.parametrize("inputs, c0, fragment", [
    ({"a": 0.0}, 1.0, "capacitance a must be positive, not 0.0"),
    ({"a": 1.0, "b": -2.0}, 1.0, "capacitance b must be positive, not -2.0"),
    ({"a": 1.0}, 0.0, "capacitance C0 must be positive"),
    ({"a": 1.0}, -1.0, "capacitance C0 must be positive"),
    ({"a": math.nan}, 1.0, "capacitance a must be positive, not nan"),
    ({"a": math.inf}, 1.0, "capacitance a must be positive, not inf"),
    ({"a": "400"}, 1.0, "capacitance a must be a number, not '400'"),
    ({"a": True}, 1.0, "capacitance a must be a number"),
    ({}, 1.0, "at least one input"),
])
def test_bad_capacitance_fails(inputs, c0, fragment):
    assert fragment in failure(coupling.weights, inputs, c0)


# Kim et al., Section II.2

def test_kim_coupling_ratio_is_exact():
    found = coupling.kim_figures()
    assert found["gamma"] == Fraction(36, 100)
    assert found["weights"] == {"V1": Fraction(18, 100), "Va": Fraction(12, 100), "Vb": Fraction(6, 100)}


def test_kim_gate_has_the_ratio_of_its_total():
    inputs, c0 = coupling.kim_gate(Fraction(5))
    assert sum(inputs.values()) / (sum(inputs.values()) + c0) == Fraction(9, 25)


def test_kim_table_prints_the_measured_intercept_beside_the_model():
    text = coupling.kim_table()
    assert "3.9 V measured" in text and "-(1/3)(2 Va + Vb)" in text


# MIM capacitance from the kit's files

def test_mim_at_nom(tt):
    assert coupling.mim_ff(14.0, 14.0, tt) == pytest.approx(400.445, rel=1e-9)


def test_mim_at_high_and_low():
    # high: 2.23 fF/um2, dw 0.245 um; low: 1.78 fF/um2, dw 0.055 um
    assert coupling.mim_ff(14.0, 14.0, spice.corner("ss_cold")) == pytest.approx(2.23 * 14.245 ** 2, rel=1e-9)
    assert coupling.mim_ff(11.4, 11.4, spice.corner("ff_hot")) == pytest.approx(1.78 * 11.455 ** 2, rel=1e-9)


def test_mim_of_unequal_sides(tt):
    assert coupling.mim_ff(10.0, 20.0, tt) == pytest.approx(2.0 * 10.15 * 20.15, rel=1e-9)


def test_missing_kit_fails(tt, tmp_path):
    message = failure(coupling.mim_ff, 14.0, 14.0, tt, pdk_root=tmp_path)
    assert "parameters_cap_nom.spice" in message and str(tmp_path) in message


def test_kit_parameter_in_another_form_fails(tt, tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "coupling_cap_garbled.spice", folder / "parameters_cap_nom.spice")
    message = failure(coupling.mim_ff, 14.0, 14.0, tt, pdk_root=tmp_path)
    assert str(folder / "parameters_cap_nom.spice") in message and "sw_cap_mim_ca" in message


# the fgquad gate, against hand figures from the stand-in tables

def test_schematic_gate(design, stand_in, tt):
    gate = coupling.gate(design, tt, stand_in)
    assert gate.cin == pytest.approx(CIN_NOM) and gate.cbc == pytest.approx(CBC_NOM)
    # 8.0 fF/um2 over 8 and 1 fingers of 3.5 x 1 um, and the drawn switch's 0.7 fF
    assert gate.held == pytest.approx({"M1 gate": 224.0, "M1 Miller": 0.0, "M1r gate": 28.0, "M1r Miller": 0.0,
                                       "S1 switch": 0.7})
    assert gate.w_in == pytest.approx(CIN_NOM / (CIN_NOM + CBC_NOM + 252.7))
    assert gate.w_bc == pytest.approx(CBC_NOM / (CIN_NOM + CBC_NOM + 252.7))


def test_miller_factor_of_each_drain(design, stand_in, tt):
    gate = coupling.gate(design, tt, stand_in, drain_gain=3.0, replica_gain=2.0)
    # Cgd (1 + A): 0.3 fF/um over 28 um of M1 and 3.5 um of M1r
    assert gate.held["M1 Miller"] == pytest.approx(25.2)
    assert gate.held["M1r Miller"] == pytest.approx(2.1)
    assert gate.w_in == pytest.approx(CIN_NOM / (CIN_NOM + CBC_NOM + 280.0))


def test_gate_bias_is_the_nominal_pair_density(design, stand_in, tt):
    # 24 uA / 2 / 8 fingers / 3.5 um = 3/7 uA/um at 0.7 V; the stand-in's other rows differ
    assert coupling.pair_density(design) == pytest.approx(3 / 7)
    assert coupling.bias_level(design, stand_in, tt) == pytest.approx(0.5)


def test_other_corner(design, stand_in):
    corner = spice.corner("ss_cold")
    gate = coupling.gate(design, corner, stand_in)
    assert gate.held["M1 gate"] == pytest.approx(252.0) and gate.held["S1 switch"] == 0.9
    assert gate.cin == pytest.approx(2.23 * 21.245 ** 2)


def test_gate_with_wiring(design, stand_in, wiring, tt):
    gate = coupling.gate(design, tt, stand_in, wiring)
    # fg1 to inp adds to Cin, to vbc to Cbc; the drawn switch is 0.7 fF
    assert gate.cin == pytest.approx(CIN_NOM + 2.0) and gate.cbc == pytest.approx(CBC_NOM + 3.0)
    assert gate.mutual == 4.0
    assert gate.held == pytest.approx({"M1 gate": 224.0, "M1 Miller": 0.0, "M1r gate": 28.0, "M1r Miller": 0.0,
                                       "S1 switch": 0.7, "wiring to d1": 1.0, "wiring to vss": 5.0,
                                       "wiring to x": 0.5})
    held = 259.2
    assert gate.w_in == pytest.approx((CIN_NOM + 2.0) / (CIN_NOM + CBC_NOM + 5.0 + held + 4.0))
    assert gate.w_bc == pytest.approx((CBC_NOM + 3.0) / (CIN_NOM + CBC_NOM + 5.0 + held))


def test_wiring_to_the_drain_takes_the_miller_factor(design, stand_in, wiring, tt):
    gate = coupling.gate(design, tt, stand_in, wiring, drain_gain=3.0, replica_gain=1.0)
    assert gate.held["wiring to d1"] == pytest.approx(4.0)
    assert gate.held["wiring to x"] == pytest.approx(1.0)
    assert gate.held["wiring to vss"] == pytest.approx(5.0)


def test_second_gate(design, stand_in, wiring, tt):
    gate = coupling.gate(design, tt, stand_in, wiring, side="fg2")
    assert gate.cin == pytest.approx(CIN_NOM + 2.5) and gate.cbc == pytest.approx(CBC_NOM + 3.5)
    assert gate.held["M2 gate"] == pytest.approx(224.0) and gate.held["wiring to d2"] == 1.5
    assert gate.held["wiring to vss"] == 6.0 and gate.mutual == 4.0


def test_unknown_side_fails(design, stand_in, tt):
    assert "no floating gate 'fg3'" in failure(coupling.gate, design, tt, stand_in, side="fg3")


def test_wiring_without_its_quad_sizes_fails(design, stand_in, tt):
    with pytest.raises(parasitics.ParasiticError, match="no quad size line"):
        coupling.gate(design, tt, stand_in, {"fg1": {"vss": 1.0}, "fg2": {"vss": 1.0}})


def test_stale_wiring_fails(write_variant, stand_in, wiring, tt):
    path = write_variant({"device": {"Cin1": {"w": 24.0, "l": 24.0}, "Cin2": {"w": 24.0, "l": 24.0}}})
    with pytest.raises(parasitics.ParasiticError) as caught:
        coupling.gate(design_module.load(path), tt, stand_in, wiring)
    message = str(caught.value)
    assert "made for Cin1 cap_mim_m3_1 21/21" in message and "rerun python3 -m asaku.parasitics" in message
    # the schematic gate of the same point needs no table
    assert coupling.gate(design_module.load(path), tt, stand_in).cin > CIN_NOM


def two_gate_response(first, second, first_source, second_source):
    """Change of the first gate for a unit step, from the charge balance of both gates (Cramer's rule)."""
    mutual = first.mutual
    total_first = first.cin + first.cbc + first.c0 + mutual
    total_second = second.cin + second.cbc + second.c0 + mutual
    return (first_source * total_second + mutual * second_source) / (total_first * total_second - mutual ** 2)


def test_mutual_capacitance_against_both_gates(design, stand_in, tt):
    # The committed extraction: fg1 and fg2 differ, so the exact balance is not symmetric.
    table = parasitics.read_table()
    first = coupling.gate(design, tt, stand_in, table, side="fg1")
    second = coupling.gate(design, tt, stand_in, table, side="fg2")
    exact_in = two_gate_response(first, second, first.cin, second.held["wiring to inp"])
    exact_bc = two_gate_response(first, second, first.cbc, second.cbc)
    assert first.w_in == pytest.approx(exact_in, rel=1e-4)
    assert first.w_bc == pytest.approx(exact_bc, rel=1e-4)
    # and the mutual capacitance matters at that precision, once as load and once not at all
    assert abs(first.cin / (first.cin + first.cbc + first.c0) / exact_in - 1) > 1e-3


def test_corner_weights_cover_every_corner(design, stand_in):
    corners = [spice.corner("tt"), spice.corner("ss_cold")]
    found = coupling.corner_weights(design, stand_in, corners=corners)
    assert list(found) == ["tt", "ss_cold"]
    assert found["tt"] == pytest.approx((CIN_NOM / (CIN_NOM + CBC_NOM + 252.7), CBC_NOM / (CIN_NOM + CBC_NOM + 252.7)))


def test_corner_outside_the_table_fails(design, stand_in):
    with pytest.raises(devices.TableError):
        coupling.corner_weights(design, stand_in, corners=[spice.corner("ff_hot")])


# the comparison of model and transient

TRANSIENT = {"w_in": 0.5, "w_bc": 0.4}


@pytest.mark.parametrize("name", ["w_in", "w_bc"])
@pytest.mark.parametrize("factor", [1.029, 0.971, 1.03, 0.97])
def test_within_the_limit_passes(name, factor):
    model = dict(TRANSIENT, **{name: TRANSIENT[name] * factor})
    assert coupling.misses(model, TRANSIENT) == []


@pytest.mark.parametrize("name", ["w_in", "w_bc"])
@pytest.mark.parametrize("factor", [1.031, 0.969])
def test_past_the_limit_misses_with_both_figures(name, factor):
    model = dict(TRANSIENT, **{name: TRANSIENT[name] * factor})
    found = coupling.misses(model, TRANSIENT)
    assert len(found) == 1 and found[0].startswith(name)
    assert f"model {TRANSIENT[name] * factor:.5f}" in found[0] and f"transient {TRANSIENT[name]:.5f}" in found[0]


@pytest.mark.parametrize("model, transient, fragment", [
    ({"w_in": 0.5}, TRANSIENT, "model: w_bc must be a positive number, not None"),
    (TRANSIENT, {"w_in": 0.5, "w_bc": "0.4"}, "transient: w_bc must be a finite number, not '0.4'"),
    ({"w_in": 0.0, "w_bc": 0.4}, TRANSIENT, "model: w_in must be a positive number, not 0.0"),
    (TRANSIENT, {"w_in": math.nan, "w_bc": 0.4}, "transient: w_in must be a finite number, not nan"),
    (TRANSIENT, {"w_in": True, "w_bc": 0.4}, "transient: w_in must be a finite number, not True"),
    (TRANSIENT, None, "transient: w_in must be a finite number, not None"),
])
def test_missing_or_garbled_figure_fails(model, transient, fragment):
    assert fragment in failure(coupling.misses, model, transient)


@pytest.mark.parametrize("measured", [0.0, -0.001, 1e-6])
def test_no_coupling_is_a_miss(measured):
    # a miswired gate measures about zero, which is a miss with both figures and not an error
    found = coupling.misses(TRANSIENT, {"w_in": measured, "w_bc": 0.4})
    assert len(found) == 1 and found[0].startswith(f"w_in: model 0.50000, transient {measured:.5f}")


# the transient check: one ngspice run per step case, on the real device table

@pytest.fixture(scope="module")
def real():
    return devices.load()


@pytest.fixture(scope="module")
def committed_wiring():
    return parasitics.read_table()


@pytest.fixture(scope="module")
def transient(real):
    point = design_module.load(ROOT / "designs" / "fgamp.toml")
    return coupling.step_weights(point, real, RUNS / "step", ROOT / coupling.SCHEMATIC, ROOT / coupling.EXTRACTED)


def test_step_agrees_with_the_model(design, real, committed_wiring, transient):
    rows, found = coupling.check_step(design, real, committed_wiring, transient)
    print("\n" + coupling.step_table(rows))
    assert found == []
    assert [row[:2] for row in rows] == [(case.name, name) for case in coupling.STEP_CASES for name in case.names]


def test_step_covers_both_gates_and_the_cap_corners():
    cases = {(case.netlist, case.side, case.corner, bool(case.gain)) for case in coupling.STEP_CASES}
    assert cases == {("schematic", "fg1", "tt", False), ("extracted", "fg1", "tt", False),
                     ("extracted", "fg1", "tt", True), ("schematic", "fg2", "tt", False),
                     ("extracted", "fg2", "tt", False), ("extracted", "fg1", "ss_cold", False),
                     ("extracted", "fg1", "ff_hot", False)}
    assert (spice.corner("ss_cold").cap, spice.corner("ff_hot").cap) == ("high", "low")


@pytest.mark.parametrize("name", [case.name for case in coupling.STEP_CASES])
def test_missing_step_case_fails(design, real, committed_wiring, transient, name):
    partial = {case: figures for case, figures in transient.items() if case != name}
    assert f"no transient figures for the step case '{name}'" in failure(
        coupling.check_step, design, real, committed_wiring, partial)


def test_step_sees_the_corners(transient):
    # cap high at ss_cold puts more of the gate on Cin, cap low at ff_hot less
    w_in = {case: transient[case]["w_in"] for case in ("extracted ss_cold", "extracted", "extracted ff_hot")}
    assert w_in["extracted ss_cold"] > w_in["extracted"] > w_in["extracted ff_hot"]


def flipped_corner_parameter(text, name, path):
    """kit.corner_parameter with the corner shift taken the wrong way."""
    number = kit.NUMBER
    pattern = rf"^\.param\s+{name}\s*=\s*\{{\s*{number}\s*\+\s*corner_factor\s*\*\s*{number}"
    found = [re.match(pattern, line.strip()) for line in text.splitlines()]
    base, shift = next((match.group(1), match.group(2)) for match in found if match)
    return float(base) - float(shift)


def test_wrong_sign_of_the_cap_corner_shows_at_the_cap_corners(design, real, committed_wiring, transient, monkeypatch):
    monkeypatch.setattr(kit, "corner_parameter", flipped_corner_parameter)
    rows, found = coupling.check_step(design, real, committed_wiring, transient)
    shifts = {(case, name): difference for case, name, model, measured, difference in rows}
    print("\nflipped cap shift: " + ", ".join(f"{case} {name} {shifts[case, name]:+.2f}%" for case in
                                             ("extracted ss_cold", "extracted ff_hot") for name in ("w_in", "w_bc")))
    # the shift is zero at tt, so only the plate bar at the cap corners sees it
    assert sorted(miss.split(":")[0] for miss in found) == [
        "extracted ff_hot plate bar w_bc", "extracted ff_hot plate bar w_in",
        "extracted ss_cold plate bar w_bc", "extracted ss_cold plate bar w_in"]


# Cbc2 on rst pulls fg2 to about 0 V when rst falls, and M2's gate capacitance drops with it, so w_in
# misses as well (+5% at tt)
@pytest.mark.parametrize("wiring_line, wrong_line, missed", [
    ("XCin2 fg2 inn ", "XCin2 fg2 inp ", ["schematic fg2 w_in"]),
    ("XCbc2 fg2 vbc ", "XCbc2 fg2 rst ", ["schematic fg2 w_in", "schematic fg2 w_bc"]),
])
def test_miswired_second_gate_misses(design, real, committed_wiring, transient, tmp_path, wiring_line, wrong_line,
                                     missed):
    text = (ROOT / coupling.SCHEMATIC).read_text()
    assert wiring_line in text
    netlist = tmp_path / "fgquad.spice"
    netlist.write_text(text.replace(wiring_line, wrong_line))
    case = next(case for case in coupling.STEP_CASES if case.name == "schematic fg2")
    found_case = coupling.run_case(design, real, case, netlist, RUNS / "miswired" / wrong_line.split()[0])
    rows, found = coupling.check_step(design, real, committed_wiring, dict(transient, **{case.name: found_case}))
    print(f"\n{wrong_line.strip()}: {found}")
    assert [miss.split(":")[0] for miss in found] == missed


def test_step_sees_the_parasitics(transient):
    # the extracted gate carries about 15 fF more than the schematic's
    assert transient["extracted"]["w_in"] < transient["schematic"]["w_in"] * 0.995


def wrong_model(gate, extra=None, c0_factor=1.0):
    held = {name: value * c0_factor for name, value in gate.held.items()}
    if extra:
        held["wrong"] = extra
    changed = coupling.Gate(gate.name, gate.cin, gate.cbc, held, gate.mutual)
    return {"w_in": changed.w_in, "w_bc": changed.w_bc}


@pytest.mark.parametrize("case", ["schematic", "extracted"])
def test_doubled_c0_misses(design, real, committed_wiring, transient, case, tt):
    gate = coupling.gate(design, tt, real, committed_wiring if case == "extracted" else None)
    found = coupling.misses(wrong_model(gate, c0_factor=2.0), transient[case])
    assert [miss.split(":")[0] for miss in found] == ["w_in", "w_bc"]


@pytest.mark.xfail(strict=True, reason="the met3 bottom plates of cap_mim_m3_1 carry only about 8 fF each to the"
                   " substrate (1% of Cin), so putting them on the gate moves the weights by about 1%, under the 3% limit")
def test_swapped_plates_miss(design, real, committed_wiring, transient, tt):
    gate = coupling.gate(design, tt, real, committed_wiring)
    # the plates of Cin1 and Cbc1; vbc's capacitance to vss is shared by the two Cbc plates
    bottom = committed_wiring["inp"]["vss"] + committed_wiring["vbc"]["vss"] / 2
    found = coupling.misses(wrong_model(gate, extra=bottom), transient["extracted"])
    assert [miss.split(":")[0] for miss in found] == ["w_in", "w_bc"]


def test_swapped_plates_miss_the_plate_bar(design, real, committed_wiring, transient, tt):
    gate = coupling.gate(design, tt, real, committed_wiring)
    bottom = committed_wiring["inp"]["vss"] + committed_wiring["vbc"]["vss"] / 2
    found = coupling.misses(wrong_model(gate, extra=bottom), transient["extracted"], coupling.PLATE_TOLERANCE)
    assert [miss.split(":")[0] for miss in found] == ["w_in", "w_bc"]


def model_transient(design, table, wiring):
    """Transient figures equal to the model's, for every step case."""
    return {case.name: coupling.model_weights(design, table, wiring, case) for case in coupling.STEP_CASES}


@pytest.mark.parametrize("case, name", [("schematic", "w_in"), ("extracted fg2", "w_bc"),
                                        ("extracted ff_hot", "w_in"), ("differential", "w_in")])
@pytest.mark.parametrize("factor, missed", [(1.0049, None), (1.005, None), (1.0051, "plate bar"),
                                            (0.9951, None), (0.995, None), (0.9949, "plate bar"),
                                            (1.029, "plate bar"), (1.03, "plate bar"), (1.031, ""),
                                            (0.971, "plate bar"), (0.97, "plate bar"), (0.969, "")])
def test_bar_edges_of_each_case(design, real, committed_wiring, case, name, factor, missed):
    transient = model_transient(design, real, committed_wiring)
    transient[case] = dict(transient[case], **{name: transient[case][name] / factor})
    rows, found = coupling.check_step(design, real, committed_wiring, transient)
    expected = [] if missed is None else [" ".join(part for part in (case, missed, name) if part)]
    assert [miss.split(":")[0] for miss in found] == expected


@pytest.fixture
def differential_step(transient):
    return transient["differential"]


def test_differential_step_agrees_with_the_miller_model(design, real, committed_wiring, differential_step, tt):
    point = coupling.gate(design, tt, real, committed_wiring, drain_gain=coupling.DIFFERENTIAL_GAIN, differential=True)
    assert coupling.misses({"w_in": point.w_in}, differential_step, coupling.PLATE_TOLERANCE, ("w_in",)) == []


def test_differential_step_sees_a_missing_miller_factor(design, real, committed_wiring, differential_step, tt):
    held = coupling.gate(design, tt, real, committed_wiring)
    found = coupling.misses({"w_in": held.w_in}, differential_step, names=("w_in",))
    assert found and "w_in" in found[0]


@pytest.mark.xfail(strict=True, reason="on the resized quad the other side is 2.2 fF of about 1755 fF at the gate, "
                   "inside the differential model's own error; the one-sided model reads +0.05% against -0.08% "
                   "(asaku:case:differential_other_side)")
def test_differential_step_without_the_other_side_misses_the_plate_bar(design, real, committed_wiring,
                                                                       differential_step, tt):
    # Miller on this side only: the doubled mutual capacitance and the other drain left out
    one_sided = coupling.gate(design, tt, real, committed_wiring, drain_gain=coupling.DIFFERENTIAL_GAIN)
    shift = one_sided.w_in / differential_step["w_in"] - 1
    print(f"\none-sided Miller model: {100 * shift:+.2f}% against the differential step")
    assert abs(shift) > abs(coupling.gate(design, tt, real, committed_wiring, drain_gain=coupling.DIFFERENTIAL_GAIN,
                                          differential=True).w_in / differential_step["w_in"] - 1)


def test_swapped_plates_shift(design, real, committed_wiring, transient, tt):
    # what the swap does move, so that a tighter limit could see it
    gate = coupling.gate(design, tt, real, committed_wiring)
    bottom = committed_wiring["inp"]["vss"] + committed_wiring["vbc"]["vss"] / 2
    swapped = wrong_model(gate, extra=bottom)
    shift = swapped["w_in"] / transient["extracted"]["w_in"] - 1
    print(f"\nswapped plates: w_in {swapped['w_in']:.5f} against {transient['extracted']['w_in']:.5f}, {100 * shift:+.2f}%")
    assert -0.03 < shift < -0.005


# the step bench's own failures

def test_step_without_netlist_fails(tmp_path):
    missing = tmp_path / "fgquad.spice"
    message = failure(coupling.run_step, missing, tmp_path / "run", 0.5)
    assert str(missing) in message


def test_drifting_gate_voids_the_step(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, expect: {"w_in": 0.56, "w_bc": 0.37, "drift_uv": 10.5})
    message = failure(coupling.run_step, ROOT / "designs" / "fgamp.toml", tmp_path / "run", 0.5)
    assert "drifted 10.5 uV" in message


def test_drift_at_the_limit_counts(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, expect: {"w_in": 0.56, "w_bc": 0.37, "drift_uv": -10.0})
    assert coupling.run_step(ROOT / "designs" / "fgamp.toml", tmp_path / "run", 0.5) == {"w_in": 0.56, "w_bc": 0.37}


def test_step_deck_steps_inp_then_vbc(tt):
    deck = coupling.render_step(tt, ROOT / coupling.SCHEMATIC, 0.5267)
    assert "Vinp inp 0 PWL(0 0.625 500n 0.625 501n 0.635)" in deck
    assert "\nVinn inn 0 0.625\n" in deck
    assert "Vbc vbc 0 PWL(0 0.5267 800n 0.5267 801n 0.5367)" in deck
    assert "Vrst rst 0 PWL(0 {vdd} 200n {vdd} 201n 0)" in deck
    assert spice.header(tt) in deck and "v(xq.fg1)" in deck and "fg2" not in deck


def test_step_deck_of_the_second_gate(tt):
    deck = coupling.render_step(tt, ROOT / coupling.SCHEMATIC, 0.5267, side="fg2")
    assert "Vinn inn 0 PWL(0 0.625 500n 0.625 501n 0.635)" in deck and "\nVinp inp 0 0.625\n" in deck
    assert "find v(xq.fg2) at=490n" in deck and "v(xq.fg1)" not in deck


def test_differential_deck_steps_both_inputs_apart(tt):
    deck = coupling.render_step(tt, ROOT / coupling.EXTRACTED, 0.5267, gain=10.0)
    assert "Vinp inp 0 PWL(0 0.625 500n 0.625 501n 0.635)" in deck
    assert "Vinn inn 0 PWL(0 0.625 500n 0.625 501n 0.615)" in deck
    assert "find v(xq.fg1) at=490n" in deck and "other_input find v(xq.fg2)" in deck


@pytest.mark.parametrize("side, gain, fragment", [("fg3", 0.0, "no floating gate 'fg3'"),
                                                   ("fg2", 10.0, "the differential step probes fg1 only")])
def test_step_deck_of_an_unknown_case_fails(tt, side, gain, fragment):
    assert fragment in failure(coupling.render_step, tt, ROOT / coupling.SCHEMATIC, 0.5, gain=gain, side=side)


def test_each_case_runs_once_at_its_own_corner_and_bias(design, real, monkeypatch, tmp_path):
    decks = {}

    def record(deck, folder, expect):
        decks[Path(folder).name] = deck
        return {"w_in": 0.5, "w_bc": 0.4, "drift_uv": 0.0, "w_dm": 0.45}

    monkeypatch.setattr(spice, "run", record)
    found = coupling.step_weights(design, real, tmp_path, ROOT / coupling.SCHEMATIC, ROOT / coupling.EXTRACTED)
    assert list(found) == [case.name for case in coupling.STEP_CASES]
    assert sorted(decks) == sorted(case.folder for case in coupling.STEP_CASES)
    assert found["differential"] == {"w_in": 0.45, "w_bc": 0.4}
    for case in coupling.STEP_CASES:
        corner = spice.corner(case.corner)
        level = round(coupling.bias_level(design, real, corner), 6)
        assert spice.header(corner) in decks[case.folder] and f"Vbc vbc 0 PWL(0 {level:g} " in decks[case.folder]
        assert str((ROOT / getattr(coupling, case.netlist.upper())).resolve()) in decks[case.folder]
    # the cap corners sit at their own gate voltage, not at tt's
    levels = {name: coupling.bias_level(design, real, spice.corner(name)) for name in ("tt", "ss_cold", "ff_hot")}
    assert levels["ss_cold"] > levels["tt"] > levels["ff_hot"]


def test_a_failed_case_fails_the_step(design, real, monkeypatch, tmp_path):
    def fail_one(deck, folder, expect):
        if Path(folder).name == "extracted_ff_hot":
            raise spice.SpiceError(f"{folder}/run.log: no figure w_bc")
        return {"w_in": 0.5, "w_bc": 0.4, "drift_uv": 0.0, "w_dm": 0.45}

    monkeypatch.setattr(spice, "run", fail_one)
    with pytest.raises(spice.SpiceError, match="extracted_ff_hot/run.log"):
        coupling.step_weights(design, real, tmp_path, ROOT / coupling.SCHEMATIC, ROOT / coupling.EXTRACTED)


# the command

def test_command_prints_the_three_tables(capsys):
    assert coupling.main(["--design", str(ROOT / "designs" / "fgamp.toml")]) == 0
    out = capsys.readouterr().out
    assert "3.9 V measured" in out and "148 fF (Cpe)" in out
    assert [line.split()[0] for line in out.splitlines() if line.split()[:1] and line.split()[0] in
            [corner.name for corner in spice.corners()]] == [corner.name for corner in spice.corners()]


def test_command_fails_on_a_table_without_every_corner(capsys):
    assert coupling.main(["--design", str(ROOT / "designs" / "fgamp.toml"), "--devices", str(CASES / "coupling_devices")]) == 2
    assert "no corner 'ss_hot'" in capsys.readouterr().err


def test_command_fails_without_parasitic_table(tmp_path, capsys):
    missing = tmp_path / "none.csv"
    assert coupling.main(["--design", str(ROOT / "designs" / "fgamp.toml"), "--parasitics", str(missing)]) == 2
    assert str(missing) in capsys.readouterr().err


def test_command_reports_a_miss(design, real, committed_wiring, monkeypatch, capsys):
    off = model_transient(design, real, committed_wiring)
    model = off["extracted ss_cold"]["w_bc"]
    off["extracted ss_cold"] = dict(off["extracted ss_cold"], w_bc=0.3)
    monkeypatch.setattr(coupling, "step_weights", lambda design, table, folder: off)
    assert coupling.main(["--design", str(ROOT / "designs" / "fgamp.toml"), "--step"]) == 1
    err = capsys.readouterr().err
    assert f"extracted ss_cold w_bc: model {model:.5f}, transient 0.30000" in err


def test_command_fails_on_a_missing_case(design, real, committed_wiring, monkeypatch, capsys):
    partial = model_transient(design, real, committed_wiring)
    del partial["schematic fg2"]
    monkeypatch.setattr(coupling, "step_weights", lambda design, table, folder: partial)
    assert coupling.main(["--design", str(ROOT / "designs" / "fgamp.toml"), "--step"]) == 2
    assert "no transient figures for the step case 'schematic fg2'" in capsys.readouterr().err


def test_command_fails_on_a_stale_table(write_variant, capsys):
    stale = write_variant({"device": {"Cin1": {"w": 24.0, "l": 24.0}, "Cin2": {"w": 24.0, "l": 24.0}}})
    assert coupling.main(["--design", str(stale)]) == 2
    err = capsys.readouterr().err
    assert "fgquad_parasitics.csv was made for Cin1 cap_mim_m3_1 21/21" in err and str(stale) in err
