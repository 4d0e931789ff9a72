import importlib.util
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from asaku.layout import rules

ROOT = Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("rule_layouts", ROOT / "tests" / "cases" / "rule_layouts.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


def findings(point, name, tmp_path, needed=1):
    path = cases.make(point, name, tmp_path / f"{name}.gds")
    return rules.check(path, dummies=needed)[1]


def run_deck(*args):
    return subprocess.run([sys.executable, "-m", "asaku", "rules", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# clean quads

@pytest.mark.parametrize("point", ["design", "resized"])
def test_clean_quad_passes(request, tmp_path, point):
    point = request.getfixturevalue(point)
    assert findings(point, "clean", tmp_path, point.dummies) == []


def test_fingers_found_as_drawn(resized, tmp_path):
    quad, _ = rules.check(cases.make(resized, "clean", tmp_path / "clean.gds"))
    kinds = Counter(finger.kind for finger in quad.fingers)
    assert kinds == {"M1": 4, "M2": 4, "M1r": 2, "M2r": 2, "dummy": 8}
    assert len(rules.rows(quad)) == 2


# cases that break one rule once, with a part of the finding; the row pitch of 1.850 um is the
# island of 2 x 0.290 + 1.000 um plus the 0.270 um diffusion space
ONE_FINDING = [
    ("ring_slit_5nm", "ring", "is open at (-1.815, -2.170; -1.810, -2.020) um"),
    ("ring_slit_270nm", "ring", "is open at (-1.815, -2.170; -1.545, -2.020) um"),
    ("ring_removed", "ring", "no tap ring around the quad"),
    ("ring_without_implant", "ring", "tap without p+ implant"),
    ("ring_untied", "ring", "is not on vss"),
    ("ring_pulled_in", "ring", "2 fingers at (0.290, 0.000; 1.290, 7.600) um lie outside the ring"),
    ("ring_sliver_145nm", "ring", "the tap is narrower than 0.150 um at (-1.815, -2.070; -1.545, -1.925) um"),
    ("ring_kissing_corner", "ring", "is open at (-1.815, -2.170; -1.515, -2.020) um"),
    ("row1_left_dummy_dropped", "dummies", "row at y 4.100 to 7.600 um has 0 of 1 dummies at its left end"),
    ("row2_right_dummy_dropped", "dummies", "row at y 0.000 to 3.500 um has 0 of 1 dummies at its right end"),
    ("row1_left_dummy_moved_200nm", "dummies", "2.050 um from its neighbour, off the row's pitch of 1.850 um"),
    ("row2_right_dummy_moved_10nm", "dummies", "1.860 um from its neighbour, off the row's pitch of 1.850 um"),
    ("m1_shifted_45nm", "centroid", "are 5.6 nm apart"),
    ("m2_shifted_back_45nm", "centroid", "are 5.6 nm apart"),
    ("m1r_shifted_15nm", "centroid", "are 7.5 nm apart"),
    ("m2r_shifted_back_15nm", "centroid", "are 7.5 nm apart"),
]


@pytest.mark.parametrize("name, rule, expected", ONE_FINDING)
def test_one_rule_broken_once(design, tmp_path, name, rule, expected):
    found = findings(design, name, tmp_path)
    assert len(found) == 1
    assert found[0].startswith(rule + ": ") and expected in found[0]


# ring

def test_ring_at_tap_width_passes(design, tmp_path):
    assert findings(design, "ring_sliver_150nm", tmp_path) == []


def test_ring_with_bar_between_rows_passes(design, tmp_path):
    for bar in (False, True):
        path = cases.make_barred(design, tmp_path / f"barred_{bar}.gds", bar=bar)
        assert rules.check(path)[1] == []


# dummies

def test_dummy_at_pitch_tolerance_passes(design, tmp_path):
    assert findings(design, "row2_right_dummy_moved_5nm", tmp_path) == []


@pytest.mark.parametrize("name, net", [("row1_left_dummy_on_d1", "d1"), ("ring_off_row_vss", "$")])
def test_dummy_off_ground_fails(design, tmp_path, name, net):
    found = findings(design, name, tmp_path)
    assert found and all(line.startswith("dummies: dummy at ") for line in found)
    assert f"is tied to {net}" in found[0] and found[0].endswith(", not vss")


def test_one_sided_dummy_is_no_dummy(design, tmp_path):
    found = findings(design, "row1_left_dummy_one_sided", tmp_path)
    assert found == ["dummies: row at y 4.100 to 7.600 um has 0 of 1 dummies at its left end,"
                     " M1 finger at (2.140, 4.100; 3.140, 7.600) um"]


def test_dummy_count_from_design(resized, tmp_path):
    # two dummies per end in this point, so one left is just short
    found = findings(resized, "row1_left_dummy_dropped", tmp_path, resized.dummies)
    assert len(found) == 1 and "has 1 of 2 dummies at its left end" in found[0]


# units

@pytest.mark.parametrize("name, kind, unit", [
    ("row1_right_dummy_longer", "dummy", "3.500/1.050 um (nsdm lvtn)"),
    ("row2_left_dummy_longer", "dummy", "3.500/1.050 um (nsdm lvtn)"),
    ("row2_left_dummy_shorter", "dummy", "3.500/0.950 um (nsdm lvtn)"),
    ("row1_left_dummy_p_plus", "dummy", "3.500/1.000 um (psdm)"),
    ("row1_left_dummy_standard_vt", "dummy", "3.500/1.000 um (nsdm)"),
    ("m1_two_fingers_standard_vt", "M1", "3.500/1.000 um (nsdm)"),
    ("m1_all_fingers_longer", "M1", "3.500/1.020 um (nsdm lvtn)"),
])
def test_other_finger_fails(design, tmp_path, name, kind, unit):
    found = [line for line in findings(design, name, tmp_path) if line.startswith("units: ")]
    assert found and all(f"units: {kind} finger at " in line for line in found)
    assert all(line.endswith(f"is {unit}, not the quad's 3.500/1.000 um (nsdm lvtn)") for line in found)


def test_unequal_sides_fail(design, tmp_path):
    assert findings(design, "m1_half_dropped", tmp_path) == ["units: M1 has 4 fingers and M2 has 8"]


def test_more_dummies_than_drawn_fails(design, tmp_path):
    found = findings(design, "clean", tmp_path, needed=2)
    assert len(found) == 4 and all("has 1 of 2 dummies" in line for line in found)


# centroid: one M1 finger of 8 moved 45 nm puts M1 45 / 8 = 5.6 nm off, 40 nm gives 5.0, and
# one replica moved 15 nm puts the replica midpoint 7.5 nm off

def test_centroid_at_tolerance_passes(design, tmp_path):
    assert findings(design, "m1_shifted_40nm", tmp_path) == []
    assert findings(design, "m1r_shifted_10nm", tmp_path) == []


def test_shift_beside_dummy_fails_both(design, tmp_path):
    found = findings(design, "m1_beside_dummy_shifted_45nm", tmp_path)
    assert [line.split(":")[0] for line in found] == ["dummies", "centroid"]


def test_raised_finger_fails(design, tmp_path):
    found = findings(design, "m1_raised_45nm", tmp_path)
    assert any(line.startswith("centroid: M1 at (10.040, 3.806) um") for line in found)


def test_swapped_fingers_fail(design, tmp_path):
    path = cases.make_swapped(design, tmp_path / "swapped.gds")
    found = rules.check(path)[1]
    assert found == ["centroid: M1 at (10.271, 3.800) um and M2 at (9.809, 3.800) um are 462.5 nm apart, more than 5 nm"]


def test_swapped_fingers_do_not_leak(design, tmp_path):
    cases.make_swapped(design, tmp_path / "swapped.gds")
    assert findings(design, "clean", tmp_path) == []


# lvtn over lvt gates: the generator draws lvtn 0.180 um beyond the gates in y and 0.470 um in x,
# so moving it 290 nm along the rows leaves exactly 0.180 um at one end

def short(gate, beyond, at):
    return f"lvtn.4b: the gate at {gate} um has {beyond} um of lvtn beyond it at {at} um, less than 0.180 um"


@pytest.mark.parametrize("name", ["lvtn_left_290nm", "lvtn_right_290nm", "switch_lvtn_180nm"])
def test_lvtn_at_enclosure_passes(design, tmp_path, name):
    assert findings(design, name, tmp_path) == []


def test_lvtn_off_right_dummies_fails(design, tmp_path):
    assert findings(design, "lvtn_left_370nm", tmp_path) == [
        short("(18.790, 0.000; 19.790, 3.500)", "0.100", "(19.790, -0.180; 19.890, 3.680)"),
        short("(18.790, 4.100; 19.790, 7.600)", "0.100", "(19.790, 3.920; 19.890, 7.780)"),
    ]


@pytest.mark.parametrize("name, count, first", [
    ("lvtn_left_295nm", 2, short("(18.790, 0.000; 19.790, 3.500)", "0.175", "(19.790, -0.180; 19.965, 3.680)")),
    ("lvtn_right_295nm", 2, short("(0.290, 0.000; 1.290, 3.500)", "0.175", "(0.115, -0.180; 0.290, 3.680)")),
    ("lvtn_up_5nm", 11, short("(0.290, 0.000; 1.290, 3.500)", "0.175", "(0.110, -0.175; 1.470, 0.000)")),
    ("lvtn_down_5nm", 11, short("(0.290, 4.100; 1.290, 7.600)", "0.175", "(0.110, 7.600; 1.470, 7.775)")),
])
def test_lvtn_5nm_short_fails(design, tmp_path, name, count, first):
    found = findings(design, name, tmp_path)
    assert len(found) == count and found[0] == first
    assert all(line.startswith("lvtn.4b: ") and "has 0.175 um of lvtn beyond it" in line for line in found)


def test_gate_partly_under_lvtn_fails(design, tmp_path):
    found = [line for line in findings(design, "lvtn_left_800nm", tmp_path) if line.startswith("lvtn.4b: ")]
    assert found == [
        "lvtn.4b: the gate at (18.790, 0.000; 19.790, 3.500) um is only partly under lvtn,"
        " bare at (19.460, 0.000; 19.790, 3.500) um",
        "lvtn.4b: the gate at (18.790, 4.100; 19.790, 7.600) um is only partly under lvtn,"
        " bare at (19.460, 4.100; 19.790, 7.600) um",
    ]


def test_lvtn_over_switch_fails(design, tmp_path):
    # the reset switch S1 is no finger of the quad, and its gate is checked all the same
    assert findings(design, "switch_lvtn_175nm", tmp_path) == [
        short("(-2.085, 9.620; -1.585, 10.040)", "0.175", "(-2.260, 9.445; -2.085, 10.215)"),
    ]


# placement and units of the file

@pytest.mark.parametrize("turn", [kdb.Trans(1, False, 0, 0), kdb.Trans(3, False, 0, 0), kdb.Trans(1, True, 0, 0)],
                         ids=["r90", "r270", "m90"])
def test_turned_quad_passes(design, tmp_path, turn):
    assert rules.check(cases.make_wrapped(design, tmp_path / "turned.gds", turn))[1] == []


def test_turned_quad_finds_missing_dummy(design, tmp_path):
    path = cases.make_wrapped(design, tmp_path / "turned.gds", kdb.Trans(1, False, 0, 0), name="row1_left_dummy_dropped")
    found = rules.check(path)[1]
    assert found == ["dummies: row at x -7.600 to -4.100 um has 0 of 1 dummies at its bottom end,"
                     " M1 finger at (-7.600, 2.140; -4.100, 3.140) um"]


def test_quad_below_top_cell_found(design, tmp_path):
    path = cases.make_wrapped(design, tmp_path / "chip.gds", kdb.Trans(1, False, 0, 0), top="chip")
    quad, found = rules.check(path)
    assert quad.cell == "fgquad" and found == []


@pytest.mark.parametrize("factor", [0.2, 4])
def test_database_unit_does_not_matter(design, tmp_path, factor):
    assert findings(design, "m1_shifted_40nm", tmp_path) == []
    assert rules.check(cases.make_scaled(design, "m1_shifted_40nm", tmp_path / "at.gds", factor))[1] == []
    past = rules.check(cases.make_scaled(design, "m1_shifted_45nm", tmp_path / "past.gds", factor))[1]
    assert past == findings(design, "m1_shifted_45nm", tmp_path)


@pytest.mark.parametrize("factor", [0.2, 4])
def test_lvtn_database_unit_does_not_matter(design, tmp_path, factor):
    assert rules.check(cases.make_scaled(design, "lvtn_left_290nm", tmp_path / "at.gds", factor))[1] == []
    past = rules.check(cases.make_scaled(design, "lvtn_left_295nm", tmp_path / "past.gds", factor))[1]
    assert past == findings(design, "lvtn_left_295nm", tmp_path)


def test_labels_on_pin_purpose_read(design, tmp_path):
    assert findings(design, "labels_on_pins", tmp_path) == []


# input

def test_missing_layout_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no such layout"):
        rules.check(tmp_path / "absent.gds")


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x02\x58\x00\x1c"])
def test_garbled_layout_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(rules.RuleError, match="not a readable layout"):
        rules.check(path)


def test_truncated_layout_fails(design, tmp_path):
    whole = cases.make(design, "clean", tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(rules.RuleError, match="not a readable layout"):
        rules.check(path)


def test_unlabelled_layout_fails(design, tmp_path):
    with pytest.raises(rules.RuleError, match="no net labelled d1 in fgquad"):
        findings(design, "labels_stripped", tmp_path)


def test_shorted_labels_fail(design, tmp_path):
    with pytest.raises(rules.RuleError, match="the labels vsp,vss are on one net"):
        findings(design, "row1_left_dummy_onto_column", tmp_path)


def test_split_label_fails(design, tmp_path):
    with pytest.raises(rules.RuleError, match="the label vss is on 3 separate nets"):
        findings(design, "row_vss_labelled_apart", tmp_path)


@pytest.mark.parametrize("label", ["vbc", "d1"])
def test_garbled_label_fails(design, tmp_path, label):
    with pytest.raises(rules.RuleError, match="labels the deck cannot read"):
        rules.check(cases.make_garbled_label(design, tmp_path / "garbled.gds", label))


@pytest.mark.parametrize("name", ["lvtn_removed", "lvtn_on_datatype_20"])
def test_missing_lvtn_fails(design, tmp_path, name):
    with pytest.raises(rules.RuleError, match=r"no finger of the quad in fgquad lies under lvtn \(125/44\)"):
        findings(design, name, tmp_path)


def test_unknown_cell_fails(design, tmp_path):
    path = cases.make(design, "clean", tmp_path / "clean.gds")
    with pytest.raises(rules.RuleError, match="no cell named nocell"):
        rules.check(path, "nocell")


# command line

def test_command_passes_and_fails(design, tmp_path):
    clean = run_deck(cases.make(design, "clean", tmp_path / "clean.gds"), "--design", "designs/fgamp.toml")
    assert clean.returncode == 0 and "fgquad clean, 22 fingers in 2 rows" in clean.stdout
    broken = run_deck(cases.make(design, "ring_removed", tmp_path / "open.gds"))
    assert broken.returncode == 1
    assert "rules: fgquad: ring: no tap ring around the quad" in broken.stdout


def test_command_binary_design_point(design, tmp_path):
    path = cases.make(design, "clean", tmp_path / "clean.gds")
    result = run_deck(path, "--design", path)
    assert result.returncode == 1
    assert "is not UTF-8 text" in result.stderr and "Traceback" not in result.stderr


def test_command_unreadable_input(tmp_path):
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    for path in (tmp_path / "absent.gds", tmp_path / "garbled.gds"):
        result = run_deck(path)
        assert result.returncode == 2
        assert str(path) in result.stderr and "Traceback" not in result.stderr


def test_command_lvtn(design, tmp_path):
    moved = run_deck(cases.make(design, "lvtn_left_370nm", tmp_path / "moved.gds"), "--design", "designs/fgamp.toml")
    assert moved.returncode == 1
    assert moved.stdout.count("rules: fgquad: lvtn.4b: ") == 2
    removed = run_deck(cases.make(design, "lvtn_removed", tmp_path / "removed.gds"))
    assert removed.returncode == 2
    assert "lies under lvtn (125/44)" in removed.stderr and "Traceback" not in removed.stderr
