import math
import re
from dataclasses import replace

import pytest

from asaku import equations
from asaku.design import DesignError
from asaku.equations import EquationError


def figure(corner="tt", **changes):
    base = equations.Figures(
        corner=corner, ipair_ua=28.0, vout_cm_v=0.75, vref_v=0.75, vfg_v=0.52,
        gm1_us=240.0, gds1_us=3.0, gm3_us=150.0, gm3d_us=25.0, gds3_us=3.0, gds3d_us=0.5,
        rcm_kohm=700.0, rx_kohm=100.0, rout_kohm=30.0, cout_ff=130.0,
        adm_db=13.0, bw_mhz=40.0, t_10k=300.0, acm_db=-45.0, cmrr_db=58.0,
        mirror_error_pct={"plain": 5.0, "vds_matched": 0.0}, pair_deviation_pct=1.0,
        vbc_v={(0.625, 0.35): 0.9, (0.625, 0.8): 0.3}, headroom_v={"pair": 0.5, "ea_input": 0.1},
        w_in_dm=0.5, w_in_cm=0.55, w_bc=0.37)
    return replace(base, **changes)


class Point:
    ipair_nominal_ua = 28.0
    ea = {"a0_db": 60.0, "gbw_mhz": 1.6, "out_low_v": 0.1, "out_high_v": 1.25, "input_density_ratio": 20.0}


# VBC range

def test_vbc_range_by_hand():
    # w_in / w_bc = 1.5: 0.45 - 1.5 x (0.8 - 0.6) = 0.15 V, 0.45 + 1.5 x (0.65 - 0.35) = 0.90 V
    found = equations.vbc_range(0.45, 0.75, 0.5)
    assert found[(0.6, 0.8)] == pytest.approx(0.15)
    assert found[(0.65, 0.35)] == pytest.approx(0.90)
    assert found[(0.625, 0.8)] == pytest.approx(0.45 - 1.5 * 0.175)
    assert len(found) == 6


def test_vbc_falls_as_the_cm_rises():
    found = equations.vbc_range(0.5, 0.5, 0.35)
    assert found[(0.625, 0.8)] < 0.5 < found[(0.625, 0.35)]


# loop gain and its sense

def test_loop_gain_by_hand():
    # a0 1000, pole 1.6 kHz: |A(10 kHz)| = 1000 / sqrt(1 + 6.25^2) = 158.0
    # front end 0.35 x 50 uS x (100 kOhm || 2 MOhm) = 1.667
    t = equations.loop_gain(Point, 50e-6, 0.5e-6, 100e3, 0.35)
    assert abs(t) == pytest.approx(158.0 * 1.6667, rel=2e-3)
    assert -90 < math.degrees(math.atan2(t.imag, t.real)) < -80


def test_loop_gain_with_the_vref_diode_by_hand():
    # path 125 kOhm, 1 / (0.5 uS + 8 uS) = 117.65 kOhm, times 100 / 125 of it across A's input
    t = equations.loop_gain(Point, 50e-6, 0.5e-6, 100e3, 0.35, r_ref=25e3)
    assert abs(t) == pytest.approx(158.0 * 0.35 * 50e-6 * 117.647e3 * 0.8, rel=2e-3)


def test_loop_gain_falls_with_frequency():
    slow = abs(equations.loop_gain(Point, 50e-6, 0.5e-6, 100e3, 0.35, frequency=1e3))
    fast = abs(equations.loop_gain(Point, 50e-6, 0.5e-6, 100e3, 0.35, frequency=1e4))
    assert slow > 5 * fast


def test_gm_needed_by_hand():
    # the plan: 12 dB and 20 MHz into 130 fF need w_in gm1 of 65 uS
    assert equations.gm_needed(12.0, 20.0, 130.0) == pytest.approx(65.0, rel=0.01)


# worst corners, both orders

@pytest.mark.parametrize("order", [("ss_hot", "ff_hot"), ("ff_hot", "ss_hot")])
def test_worst_gain_in_either_order(order):
    values = {"ss_hot": 13.0, "ff_hot": 12.5}
    figures = {name: figure(name, adm_db=values[name]) for name in order}
    assert equations.worst(figures, lambda f: f.adm_db) == ("ff_hot", 12.5)


@pytest.mark.parametrize("order", [("tt", "fs_hot"), ("fs_hot", "tt")])
def test_worst_deviation_is_the_largest(order):
    values = {"tt": 1.0, "fs_hot": 3.0}
    figures = {name: figure(name, pair_deviation_pct=values[name]) for name in order}
    assert equations.worst(figures, lambda f: f.pair_deviation_pct, lowest=False) == ("fs_hot", 3.0)


def test_worst_of_nothing_fails():
    with pytest.raises(EquationError, match="no corners"):
        equations.worst({}, lambda f: f.adm_db)


def test_worst_of_not_a_number_fails():
    with pytest.raises(EquationError, match="ss_cold"):
        equations.worst({"tt": figure(), "ss_cold": figure("ss_cold", bw_mhz=float("nan"))}, lambda f: f.bw_mhz)


# budgets at their limits

@pytest.mark.parametrize("name, changes, holds", [
    ("adm_db", {"adm_db": 12.0}, True),
    ("adm_db", {"adm_db": 11.99}, False),
    ("bw_mhz", {"bw_mhz": 20.0}, True),
    ("bw_mhz", {"bw_mhz": 19.99}, False),
    ("cmrr_db", {"cmrr_db": 55.0}, True),
    ("cmrr_db", {"cmrr_db": 54.99}, False),
    ("pair_deviation_pct", {"pair_deviation_pct": 5.0}, True),
    ("pair_deviation_pct", {"pair_deviation_pct": 5.01}, False),
    ("headroom_v", {"headroom_v": {"pair": 0.3, "ea_input": 0.0}}, True),
    ("headroom_v", {"headroom_v": {"pair": 0.3, "ea_input": -0.001}}, False),
    ("vbc_low_margin_v", {"vbc_v": {(0.6, 0.8): 0.1, (0.65, 0.35): 1.0}}, True),
    ("vbc_low_margin_v", {"vbc_v": {(0.6, 0.8): 0.099, (0.65, 0.35): 1.0}}, False),
    ("vbc_high_margin_v", {"vbc_v": {(0.6, 0.8): 0.2, (0.65, 0.35): 1.25}}, True),
    ("vbc_high_margin_v", {"vbc_v": {(0.6, 0.8): 0.2, (0.65, 0.35): 1.251}}, False),
    ("gain_bandwidth", {"gm1_us": 2 * equations.gm_needed(12.0, 20.0, 130.0)}, True),
    ("gain_bandwidth", {"gm1_us": 2 * 0.999 * equations.gm_needed(12.0, 20.0, 130.0)}, False),
])
def test_budget_at_and_past_its_limit(name, changes, holds):
    figures = {"tt": figure("tt"), "ff_hot": figure("ff_hot", **changes)}
    corner, value, limit, held = equations.budgets(Point, figures)[name]
    assert corner == "ff_hot"
    assert held is holds


def test_budget_closes_at_the_worst_corner_not_tt():
    figures = {"tt": figure("tt", bw_mhz=45.0), "ss_hot": figure("ss_hot", bw_mhz=19.0)}
    assert equations.budgets(Point, figures)["bw_mhz"][:2] == ("ss_hot", 19.0)


# inputs

def test_missing_load_entry_fails(design):
    point = replace(design, devices={k: v for k, v in design.devices.items() if k != "M3d"})
    with pytest.raises(DesignError, match=r"\[device.M3d\]"):
        equations.corner_figures(point, None, None, weights=(0.5, 0.5, 0.35))


def test_missing_ea_table_fails(design):
    with pytest.raises(DesignError, match=r"\[ea\]"):
        equations.corner_figures(replace(design, ea=None), None, None, weights=(0.5, 0.5, 0.35))


# with the committed device table

@pytest.fixture(scope="module")
def table():
    from asaku import devices
    return devices.load()


@pytest.fixture(scope="module")
def tt():
    from asaku import spice
    return spice.corner("tt")


@pytest.mark.parametrize("model, w, l, density", [("nfet_01v8_lvt", 3.5, 1.0, 0.43), ("pfet_01v8_lvt", 0.8, 0.7, 3.0),
                                                   ("pfet_01v8_lvt", 4.0, 0.5, 3.0)])
def test_density_at_inverts_the_table(table, model, w, l, density):
    vgs = table.mos("tt", model, l, density, 0.5, w=w).vgs
    assert equations.density_at(table, "tt", model, l, vgs, 0.5, w=w) == pytest.approx(density, rel=1e-6)


@pytest.mark.parametrize("vgs", [0.0, 1.9])
def test_density_at_outside_the_table_fails(table, vgs):
    with pytest.raises(EquationError, match="no density in the table"):
        equations.density_at(table, "tt", "nfet_01v8_lvt", 1.0, vgs, 0.5, w=3.5)


def test_load_split_shares_one_vsg(table, design):
    load = equations.load_split(table, "tt", design, 14.0)
    assert load.i3 + load.i3d == pytest.approx(14.0, rel=1e-4)
    assert load.p3.vgs == pytest.approx(load.vsg, abs=1e-4)
    assert load.p3d.vgs == pytest.approx(load.vsg, abs=1e-4)
    assert load.i3 > 5 * load.i3d


def test_wider_source_takes_more_of_the_current(table, design):
    # a second finger, because the table holds only the design point's own 4.0/0.5
    wide = replace(design, devices={**design.devices, "M3": replace(design["M3"], fingers=2)})
    assert equations.load_split(table, "tt", wide, 14.0).i3 > equations.load_split(table, "tt", design, 14.0).i3


@pytest.mark.parametrize("name", ["M1", "M1r", "M3", "M3d"])
def test_size_not_in_the_table_fails(table, design, tt, name):
    resized = replace(design, devices={**design.devices, name: replace(design[name], w=design[name].w + 0.5)})
    from asaku import devices
    with pytest.raises(devices.TableError, match=rf"no \w+ {design[name].w + 0.5:g}/{design[name].l:g} um at tt"
                                                 r".*make devices"):
        equations.corner_figures(resized, table, tt, weights=(0.5, 0.55, 0.37))


def test_unreachable_load_current_fails(table, design):
    with pytest.raises(EquationError, match="cannot carry 5000.00 uA"):
        equations.load_split(table, "tt", design, 5000.0)


def test_mirror_error_sign_follows_the_drain_difference(table, design):
    from asaku import spice
    hot = equations.mirror_error(table, "ff_hot", design, 1.4)
    cold = equations.mirror_error(table, "ss_cold", design, 1.4)
    assert hot["vds_plain_v"] > hot["vds_diode_v"] and hot["plain"] > 0
    assert cold["vds_plain_v"] < cold["vds_diode_v"] and cold["plain"] < 0
    assert hot["vds_matched"] == 0.0


def test_corner_figures_by_hand(table, design, tt):
    f = equations.corner_figures(design, table, tt, weights=(0.5, 0.55, 0.37))
    rout = 1 / ((f.gm3d_us + f.gds3d_us + f.gds1_us + f.gds3_us) * 1e-6 + 1 / (f.rcm_kohm * 1e3))
    assert f.rout_kohm == pytest.approx(rout / 1e3, rel=1e-9)
    assert f.adm_db == pytest.approx(20 * math.log10(0.5 * f.gm1_us * 1e-6 * rout), abs=1e-9)
    assert f.bw_mhz == pytest.approx(1e-6 / (2 * math.pi * rout * f.cout_ff * 1e-15), rel=1e-9)
    assert f.cmrr_db - f.adm_db == pytest.approx(-f.acm_db, abs=1e-9)
    # vds_matched mirror: only the drain difference between pair and replicas moves the current
    gds_id = f.gds1_us / (design.ipair_nominal_ua / 2)
    nominal = design.ipair_nominal_ua
    assert f.ipair_ua == pytest.approx(nominal * (1 + gds_id * (f.vout_cm_v - f.vref_v)), rel=1e-12)
    assert f.pair_deviation_pct == pytest.approx(abs(f.ipair_ua / nominal - 1) * 100, rel=1e-9)
    assert f.vbc_v[(0.625, 0.8)] == pytest.approx(f.vfg_v - 0.55 / 0.37 * 0.175, abs=1e-12)


def test_plain_mirror_moves_the_pair_current(table, design, tt):
    plain = equations.corner_figures(replace(design, mirror="plain"), table, tt, weights=(0.5, 0.55, 0.37))
    matched = equations.corner_figures(design, table, tt, weights=(0.5, 0.55, 0.37))
    assert plain.ipair_ua == pytest.approx(matched.ipair_ua * (1 + plain.mirror_error_pct["plain"] / 100), rel=1e-12)
    assert plain.pair_deviation_pct > 0.4


def test_differential_weight_carries_the_miller_factor(table, design, tt):
    f = equations.corner_figures(design, table, tt)
    assert f.w_in_dm < f.w_in_cm
    assert 0.3 < f.w_bc < f.w_in_cm < 0.7


def test_missing_device_table_fails(tmp_path, capsys):
    assert equations.main(["--devices", str(tmp_path)]) == 2
    assert str(tmp_path) in capsys.readouterr().err


def test_garbled_design_point_fails(capsys):
    from pathlib import Path
    garbled = Path(__file__).parent / "cases" / "design_garbled_value.toml"
    assert equations.main(["--design", str(garbled)]) == 2
    assert "'w' must be a number" in capsys.readouterr().err


def committed_misses(listed, capsys):
    """The budgets that fail at the committed point, so that a test can list them beside its own."""
    listed.write_text("")
    equations.main(["--pending", str(listed)])
    return set(re.findall(r"(asaku:budget:\w+): fails and is not listed", capsys.readouterr().out))


def test_failing_budget_must_be_listed(tmp_path, capsys, monkeypatch):
    listed = tmp_path / "pending"
    misses = committed_misses(listed, capsys)
    assert "asaku:budget:adm_db" not in misses
    monkeypatch.setitem(equations.WORST, "adm_db", (lambda design, f: f.adm_db, True, 30.0))
    assert equations.main(["--pending", str(listed)]) == 1
    assert "asaku:budget:adm_db: fails and is not listed" in capsys.readouterr().out
    listed.write_text("".join(f"{key}  misses at the committed point\n" for key in misses)
                      + "asaku:budget:adm_db  gain under 30 dB\n")
    assert equations.main(["--pending", str(listed)]) == 0


def test_listed_budget_that_holds_is_stale(tmp_path, capsys):
    listed = tmp_path / "pending"
    misses = committed_misses(listed, capsys)
    assert "asaku:budget:cmrr_db" not in misses
    listed.write_text("".join(f"{key}  misses at the committed point\n" for key in misses)
                      + "asaku:budget:cmrr_db  listed by mistake\n")
    assert equations.main(["--pending", str(listed)]) == 1
    assert "asaku:budget:cmrr_db: listed" in capsys.readouterr().out


def test_pair_deviation_by_hand():
    # 0.05 V short of A's low end at the 0.60 V reset: 100 x 20 /V x 0.37 x 0.05 = 37 points
    ranges = {(0.6, 0.8): 0.05, (0.6, 0.35): 0.8, (0.625, 0.8): 0.15, (0.625, 0.35): 0.85}
    everything = equations.pair_deviation(Point, 28.28, 20.0, 0.37, ranges)
    nominal_reset = equations.pair_deviation(Point, 28.28, 20.0, 0.37, ranges, (0.625,))
    assert everything == pytest.approx(1.0 + 37.0)
    assert nominal_reset == pytest.approx(1.0)


def test_pair_deviation_at_an_unknown_reset_fails():
    with pytest.raises(EquationError, match="no VBC"):
        equations.pair_deviation(Point, 28.0, 20.0, 0.37, {(0.625, 0.8): 0.2}, (0.7,))
