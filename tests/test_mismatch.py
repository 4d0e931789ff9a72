import math
import re
import statistics
from pathlib import Path

import pytest

from asaku import design as design_module
from asaku import devices, mismatch, spice

ROOT = Path(__file__).resolve().parent.parent
POINT = design_module.load(ROOT / "designs" / "fgamp.toml")
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def kit():
    folder = mismatch.kit_folder()
    return mismatch.Kit(folder, mismatch.constants(folder))


@pytest.fixture(scope="module")
def hand(kit):
    return mismatch.hand(POINT, devices.load(), spice.corner("tt", ROOT / spice.LIMITS), kit)


# kit constants

def test_constants_of_the_kit(kit):
    assert kit.constants["nfet_01v8_lvt"] == pytest.approx(5.456e-3)
    assert kit.constants["pfet_01v8_lvt"] == pytest.approx(10.89e-3)
    assert kit.constants["res_xhigh_po"] == pytest.approx(4.64e-2)
    assert mismatch.applied(kit, "pfet_01v8_lvt") == pytest.approx(10.89e-3)


def test_missing_model_file(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="models_global.spice"):
        mismatch.constants(tmp_path)


def test_missing_constant(kit):
    with pytest.raises(mismatch.MismatchError, match="no mismatch constant for nokit_fet"):
        mismatch.applied(kit, "nokit_fet")


def test_constant_not_applied_by_area(tmp_path, kit):
    (tmp_path / mismatch.FET).write_text((CASES / "mismatch_fet_no_area.spice").read_text())
    copy = mismatch.Kit(tmp_path, kit.constants)
    with pytest.raises(mismatch.MismatchError, match="is not applied as"):
        mismatch.applied(copy, "nfet_01v8_lvt")


def test_vt_sigma_by_hand():
    # MA1: 10.89 mV um over sqrt(2.5 x 0.5 x 8 fingers)
    assert mismatch.vt_sigma(10.89e-3, POINT["MA1"]) == pytest.approx(3.444e-3, rel=1e-3)


# hand figures

def test_ib_chain_by_hand(hand):
    # MIBD and MIB of 3.0/6.6 pfet: 2.45 mV a finger, sqrt(1 + 1/4) for one against four
    sigma_mv = 10.89 / math.sqrt(3.0 * 6.6) * math.sqrt(1 + 1 / 4)
    assert sigma_mv == pytest.approx(2.74, abs=0.01)
    # gm/ID of MIBD at 0.75 uA is near 6.7, so about 1.8%
    gm_id = hand.ib_chain_pct / 100 / (sigma_mv * 1e-3)
    assert 5.5 < gm_id < 8.5


def test_currents_from_one_error():
    errors = {"ibias_mirror": 0.01, "ib_chain": 0.0, "ratio": 0.0, "vref_sink": 0.02}
    pair, supply = mismatch.currents(POINT, errors, 0.0, 1e5)
    # N x 3.0 uA x 1%, and (N + 1) x 3.0 uA plus the 0.75 uA reference, x 1%
    assert pair["ibias mirror"] == pytest.approx(0.24)
    assert supply["ibias mirror"] == pytest.approx(0.2775)
    # the VREF sink moves its own 1.5 uA only
    assert (pair["VREF sink"], supply["VREF sink"]) == (0.0, pytest.approx(0.03))
    assert pair["A offset"] == 0


def test_currents_from_an_offset():
    errors = {"ibias_mirror": 0.0, "ib_chain": 0.0, "ratio": 0.0, "vref_sink": 0.0}
    pair, supply = mismatch.currents(POINT, errors, 10.0, 1e5)
    # N / R x 10 mV = 0.8 uA, and (N + 1) / R x 10 mV
    assert pair["A offset"] == pytest.approx(0.8)
    assert supply["A offset"] == pytest.approx(0.9)


def test_hand_after_release_is_the_sum_of_its_terms(hand):
    assert hand.pair_ua == pytest.approx(math.sqrt(sum(value ** 2 for value in hand.terms["pair"].values())))
    # nothing at x changes with rstg
    assert hand.pair_reset_ua == pytest.approx(hand.pair_ua)


# samples

def figures(**changes):
    base = {"ipair_ua": 24.0, "ipair_reset_ua": 23.8, "idd_ua": 34.1, "idd_reset_ua": 33.9, "vx_offset_mv": 0.0,
            "loads_ua": 24.0, "replica_ua": 3.0, "ib_reference_ua": 0.75, "vref_ua": 1.5}
    return dict(base, **changes)


def test_derived_ratios_by_hand():
    # 10 mV over 100 kOhm is 0.1 uA out of x into vref
    found = mismatch.derived(POINT, figures(vx_offset_mv=10.0, loads_ua=23.0, replica_ua=3.0, ib_reference_ua=0.78),
                             1e5)
    assert found["ratio_pct"] == pytest.approx((23.0 / (8 * 2.9) - 1) * 100)
    assert found["ib_chain_pct"] == pytest.approx((3.0 / (4 * 0.78) - 1) * 100)
    assert found["ibias_mirror_pct"] == pytest.approx(4.0)


def test_same_witness_fails():
    with pytest.raises(mismatch.MismatchError, match="samples 1 and 3 print the same witness"):
        mismatch.witnesses({1: figures(vx_offset_mv=0.12), 2: figures(vx_offset_mv=3.0),
                            3: figures(vx_offset_mv=0.12)})


@pytest.mark.parametrize("values", [(0.12, 3.0), (3.0, 0.12)])
def test_different_witnesses_pass(values):
    mismatch.witnesses({1: figures(vx_offset_mv=values[0]), 2: figures(vx_offset_mv=values[1])})


def test_too_few_samples():
    with pytest.raises(mismatch.MismatchError, match="too few"):
        mismatch.measured(POINT, {1: figures()}, 1e5)


def test_missing_figure_in_a_sample():
    found = {1: figures(), 2: {key: value for key, value in figures().items() if key != "vref_ua"}}
    with pytest.raises(mismatch.MismatchError, match="sample 2: no figure vref_ua"):
        mismatch.measured(POINT, found, 1e5)


# comparison

def measured_like(hand, scale):
    return {name: getattr(hand, name) * scale for name, _, _ in mismatch.ROWS}


@pytest.mark.parametrize("scale, holds", [(1 / 1.29, True), (1 / 1.31, False), (1 / 0.71, True), (1 / 0.69, False)])
def test_thirty_percent_both_ways(hand, scale, holds):
    rows = mismatch.compare(hand, measured_like(hand, scale))
    assert all(row[2] is holds for row in rows.values())


@pytest.mark.parametrize("value", [0.0, float("nan"), float("inf")])
def test_unusable_sigma_fails(hand, value):
    found = measured_like(hand, 1.0)
    found["pair_ua"] = value
    with pytest.raises(mismatch.MismatchError, match="pair_ua: no usable sigma"):
        mismatch.compare(hand, found)


# ngspice

@pytest.mark.ngspice
def test_mismatch_off_is_caught(tmp_path, monkeypatch):
    header = spice.header
    monkeypatch.setattr(spice, "header", lambda corner, pdk_root=None, seed=1, mismatch=False:
                        header(corner, pdk_root, seed, mismatch=False))
    corner = spice.corner("tt", ROOT / spice.LIMITS)
    with pytest.raises(mismatch.MismatchError, match="same witness"):
        mismatch.run_samples(POINT, corner, tmp_path, samples=2)


@pytest.mark.ngspice
def test_two_samples_differ(tmp_path):
    corner = spice.corner("tt", ROOT / spice.LIMITS)
    found = mismatch.run_samples(POINT, corner, tmp_path, samples=2)
    assert found[1]["vx_offset_mv"] != found[2]["vx_offset_mv"]
    assert "MC_MM_SWITCH=1" in (tmp_path / "sample_2" / "run.sp").read_text()


# second route: the VT spread of 60 instances against the kit constant

def spread_deck(corner, count):
    nfet, pfet = POINT["M1r"], POINT["MA1"]
    lines = ["* VT spread of single fingers", spice.header(corner, seed=1, mismatch=True),
             "Vdd vdd 0 1.4", "Vg g 0 0.6", "Vgp gp 0 0.8"]
    for index in range(count):
        lines.append(f"Xn{index} vdd g 0 0 sky130_fd_pr__nfet_01v8_lvt W={nfet.w:g} L={nfet.l:g}")
        lines.append(f"Xp{index} 0 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W={pfet.w:g} L={pfet.l:g}")
    lines += [".control", "op"]
    lines += [f"print @m.xn{index}.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xp{index}.msky130_fd_pr__pfet_01v8_lvt[vth]"
              for index in range(count)]
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.mark.ngspice
def test_vt_spread_of_60_instances(tmp_path, kit):
    corner = spice.corner("tt", ROOT / spice.LIMITS)
    spice.run(spread_deck(corner, 60), tmp_path)
    log = (tmp_path / "run.log").read_text()
    for prefix, model, device in (("xn", "nfet_01v8_lvt", POINT["M1r"]), ("xp", "pfet_01v8_lvt", POINT["MA1"])):
        values = [float(value) for value in
                  re.findall(rf"@m\.{prefix}\d+\.msky130_fd_pr__{model}\[vth\] = (\S+)", log)]
        assert len(values) == 60
        one_finger = design_module.Device(device.name, device.type, device.w, device.l, 1)
        hand_v = mismatch.vt_sigma(mismatch.applied(kit, model), one_finger)
        # 60 instances estimate sigma to about 9%
        assert statistics.stdev(values) == pytest.approx(hand_v, rel=0.3), (model, statistics.stdev(values), hand_v)
