import math
import re
import threading
import time
from pathlib import Path

import pytest

from asaku import coupling
from asaku import design as design_module
from asaku import devices, netlist, spice, testbench
from asaku.design import DesignError

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = HERE / "cases"
RUNS = ROOT / "build" / "tests" / "testbench"
CORNERS = ["tt", "ff_hot"]

# coupling weights near the plan's (w_bc about 0.37, w_in / w_bc about 1.48)
W_IN, W_BC = 0.55, 0.37

# the plan's sheet figure for res_xhigh_po_0p35 at tt: 35 um gives 258 kOhm
OHM_PER_UM = 258e3 / 35


def corners():
    return [spice.corner(name) for name in CORNERS]


def db(ratio):
    return 20 * math.log10(ratio)


def load_conductance_us(figures):
    """Differential output conductance of one side, from the op values."""
    return (figures["gm3d_us"] + figures["gds1_us"] + figures["gds3_us"] + figures["gds3d_us"]
            + 1e3 / figures["rcm_kohm"])


# bench runs, each at tt and ff_hot

@pytest.fixture(scope="module")
def point():
    return design_module.load(ROOT / "designs" / "fgamp.toml")


@pytest.fixture(scope="module")
def block1(point):
    return testbench.run_corners(testbench.bench_block1, corners(), RUNS / "block1", point=point)


@pytest.fixture(scope="module")
def mirror(point):
    return testbench.run_corners(testbench.bench_mirror, corners(), RUNS / "mirror", point=point)


@pytest.fixture(scope="module")
def loop(point):
    return testbench.run_corners(testbench.bench_loop, corners(), RUNS / "loop", point=point,
                                 w_in=W_IN, w_bc=W_BC)


@pytest.fixture(scope="module")
def loop_open(point):
    return testbench.bench_loop(point, spice.corner("tt"), RUNS / "loop_open" / "tt", W_IN, W_BC, ea_gain=0.0)


@pytest.fixture(scope="module")
def loop_reset_levels(point):
    corner = spice.corner("ff_hot")
    return {level: testbench.bench_loop(point, corner, RUNS / f"loop_reset_{level:.2f}" / corner.name,
                                        W_IN, W_BC, vcm_reset=level)
            for level in (0.60, 0.65)}


@pytest.fixture(scope="module")
def pair(point, loop):
    return {name: testbench.bench_pair(point, spice.corner(name), RUNS / "pair" / name,
                                       vout_cm=loop[name]["vout_cm_v"])
            for name in CORNERS}


# Block I

@pytest.mark.parametrize("name", CORNERS)
def test_block1_pair_current_at_target(block1, point, name):
    assert block1[name]["ipair_ua"] == pytest.approx(point.ipair_nominal_ua, rel=1e-3)


@pytest.mark.parametrize("name", CORNERS)
def test_block1_gain_from_conductances(block1, name):
    figures = block1[name]
    hand = figures["gm1_us"] / load_conductance_us(figures)
    assert 10 ** (figures["adm_db"] / 20) == pytest.approx(hand, rel=0.10)


@pytest.mark.parametrize("name", CORNERS)
def test_block1_output_resistance(block1, name):
    figures = block1[name]
    assert figures["rout_kohm"] == pytest.approx(1e3 / load_conductance_us(figures), rel=0.05)
    # gain over the injected-current resistance checks gm1 against the ac
    assert 10 ** (figures["adm_db"] / 20) == pytest.approx(figures["gm1_us"] * figures["rout_kohm"] / 1e3, rel=0.05)


@pytest.mark.parametrize("name", CORNERS)
def test_block1_bandwidth_from_output_pole(block1, name):
    figures = block1[name]
    capacitance = testbench.CLOAD + 1e-15 * (figures["cdev1_ff"] + figures["cdev3_ff"] + figures["cdev3d_ff"])
    hand = 1 / (2 * math.pi * figures["rout_kohm"] * 1e3 * capacitance) / 1e6
    assert figures["bw_mhz"] == pytest.approx(hand, rel=0.10)
    assert figures["cout_ff"] == pytest.approx(capacitance * 1e15, rel=0.05)


def test_block1_sense_resistor_at_tt(block1, point):
    assert block1["tt"]["rcm_kohm"] == pytest.approx(OHM_PER_UM * point["RCM1"].l / 1e3, rel=0.03)


@pytest.mark.parametrize("name", CORNERS)
def test_block1_gate_and_output_match_the_other_benches(block1, loop, pair, name):
    assert block1[name]["vg_v"] == pytest.approx(pair[name]["vfg_v"], abs=2e-3)
    assert block1[name]["vout_cm_v"] == pytest.approx(loop[name]["vout_cm_v"], abs=5e-3)


def test_block1_gain_has_the_sign_of_the_drive(block1):
    figures = block1["tt"]
    assert figures["adm_re"] > 0
    # at 10 kHz the gain is real, so the real part is the magnitude
    assert figures["adm_re"] == pytest.approx(10 ** (figures["adm_db"] / 20), rel=1e-3)


def test_block1_unreachable_target_prints_nothing(point):
    folder = RUNS / "block1_10ma" / "tt"
    with pytest.raises(spice.SpiceError) as caught:
        testbench.bench_block1(point, spice.corner("tt"), folder, target_ua=10e3)
    assert "no gate voltage" in str(caught.value)
    assert str(folder / "run.log") in str(caught.value)
    printed = spice.figures((folder / "run.log").read_text())
    assert not set(printed) & set(testbench.BLOCK1_FIGURES)


# ibias mirror

@pytest.mark.parametrize("name", CORNERS)
def test_mirror_plain_error_from_channel_length_modulation(mirror, name):
    figures = mirror[name]
    hand = figures["gds_plain_us"] / figures["idiode_ua"] * (figures["vds_plain_v"] - figures["vds_diode_v"]) * 100
    assert figures["error_plain_pct"] == pytest.approx(hand, rel=0.10)
    assert figures["vds_plain_v"] > figures["vds_diode_v"]
    assert figures["error_plain_pct"] > 0


@pytest.mark.parametrize("name", CORNERS)
def test_mirror_matched_drain_copies_the_diode(mirror, name):
    figures = mirror[name]
    assert figures["vds_matched_v"] == pytest.approx(figures["vds_diode_v"], abs=1e-6)
    assert abs(figures["error_matched_pct"]) < 0.01
    assert figures["idiode_ua"] == pytest.approx(2.0, rel=1e-4)


# replica loop

def rise_pct(figures):
    return (figures["ipair_cm080_ua"] / figures["ipair_cm035_ua"] - 1) * 100


@pytest.mark.parametrize("name", CORNERS)
def test_loop_holds_pair_current(loop, name):
    assert 0 < rise_pct(loop[name]) < 5


@pytest.mark.parametrize("name", CORNERS)
def test_loop_deviation_is_the_worst_end(loop, point, name):
    # the current rises with the CM, so tt is worst at 0.8 V and ff_hot at 0.35 V
    figures = loop[name]
    ends = [abs(figures[key] / point.ipair_nominal_ua - 1) * 100 for key in ("ipair_cm035_ua", "ipair_cm080_ua")]
    assert figures["ipair_dev_pct"] == pytest.approx(max(ends), abs=1e-3)
    assert ends[0] != pytest.approx(ends[1], abs=0.02)


def test_loop_worst_end_falls_on_both_sides(loop, point):
    sides = [loop[name]["ipair_cm080_ua"] + loop[name]["ipair_cm035_ua"] > 2 * point.ipair_nominal_ua
             for name in CORNERS]
    assert sides == [True, False]


def test_loop_without_gain_lets_the_current_run(loop, loop_open):
    assert rise_pct(loop_open) > 50
    assert rise_pct(loop_open) > 20 * rise_pct(loop["tt"])
    assert loop_open["vbc_cm035_v"] == pytest.approx(loop_open["vbc_cm080_v"], abs=1e-6)


@pytest.mark.parametrize("name", CORNERS)
def test_loop_gain_from_the_front_end(loop, point, name):
    figures = loop[name]
    a0 = 10 ** (point.ea["a0_db"] / 20)
    pole = point.ea["gbw_mhz"] * 1e6 / a0
    amplifier = a0 / math.hypot(1, 10e3 / pole)
    replica_ohm = 1e6 / figures["gdsrep_us"]
    reference_ohm = 1e6 / (figures["gmref_us"] + figures["gdsref_us"])
    rx_ohm = figures["rx_kohm"] * 1e3
    divider = replica_ohm / (replica_ohm + rx_ohm + reference_ohm)
    hand = amplifier * W_BC * figures["gmrep_us"] * 1e-6 * rx_ohm * divider
    assert figures["t_10k"] == pytest.approx(hand, rel=0.05)
    # A's pole alone gives -81 degrees at 10 kHz; a positive loop would sit near +99
    assert figures["t_phase_deg"] == pytest.approx(-math.degrees(math.atan(10e3 / pole)), abs=5)


@pytest.mark.parametrize("name", CORNERS)
def test_loop_cmrr_from_conductances(loop, name):
    figures = loop[name]
    common = figures["gm3_us"] + figures["gm3d_us"] + figures["gds1_us"] + figures["gds3_us"] + figures["gds3d_us"]
    hand = db(common / load_conductance_us(figures) * (1 + figures["t_10k"]))
    assert figures["cmrr_db"] == pytest.approx(hand, abs=0.5)


@pytest.mark.xfail(strict=True, reason="the design point's load is not diode-dominated: gds1 + gds3 + gds3d + "
                   "1/RCM is 0.7 to 1.7 times gm3d over the corners, so the diode-only ratio reads 4.0 to 7.2 dB "
                   "above the bench (4.2 dB at tt, 6.0 dB at ff_hot)")
@pytest.mark.parametrize("name", CORNERS)
def test_loop_cmrr_from_diode_ratio(loop, name):
    figures = loop[name]
    hand = db((figures["gm3_us"] + figures["gm3d_us"]) / figures["gm3d_us"] * (1 + figures["t_10k"]))
    assert figures["cmrr_db"] == pytest.approx(hand, abs=3)


@pytest.mark.parametrize("name", CORNERS)
def test_loop_gain_from_conductances(loop, name):
    figures = loop[name]
    hand = W_IN * figures["gm1_us"] / load_conductance_us(figures)
    assert 10 ** (figures["adm_db"] / 20) == pytest.approx(hand, rel=0.10)


@pytest.mark.parametrize("name", CORNERS)
def test_loop_reset_state(loop, point, name):
    figures = loop[name]
    assert figures["vbc_v"] == pytest.approx(figures["vfg_reset_v"], abs=1e-4)
    assert figures["irep_ua"] == pytest.approx(point.ib_ua, rel=2e-3)


def test_loop_rx_at_tt(loop, point):
    assert loop["tt"]["rx_kohm"] == pytest.approx(OHM_PER_UM * point["RX"].l / 1e3, rel=0.03)


@pytest.mark.parametrize("name", CORNERS)
def test_loop_vbc_follows_the_weight_ratio(loop, name):
    figures = loop[name]
    for level, vbc in ((0.35, figures["vbc_cm035_v"]), (0.8, figures["vbc_cm080_v"])):
        hand = figures["vfg_reset_v"] - W_IN / W_BC * (level - testbench.VCM_RESET)
        assert vbc == pytest.approx(hand, abs=0.02)


def test_loop_reset_levels_shift_vbc(loop_reset_levels):
    low, high = loop_reset_levels[0.60], loop_reset_levels[0.65]
    shift = W_IN / W_BC * 0.05
    assert high["vbc_cm080_v"] - low["vbc_cm080_v"] == pytest.approx(shift, rel=0.05)
    assert high["vbc_cm035_v"] - low["vbc_cm035_v"] == pytest.approx(shift, rel=0.05)
    for figures in (low, high):
        assert abs(figures["ipair_dev_pct"]) < 5


def test_loop_reset_at_the_clamp_fails(write_variant):
    point = design_module.load(write_variant({"ea": {"out_high_v": 0.4}}))
    folder = RUNS / "loop_clamped" / "tt"
    with pytest.raises(spice.SpiceError, match="clamp of A"):
        testbench.bench_loop(point, spice.corner("tt"), folder, W_IN, W_BC)
    assert not set(spice.figures((folder / "run.log").read_text())) & set(testbench.LOOP_FIGURES)


@pytest.mark.parametrize("w_in, w_bc", [(0.0, W_BC), (1.0, W_BC), (W_IN, 0.0), (W_IN, 1.0), (float("nan"), W_BC)])
def test_loop_weights_outside_zero_to_one(point, w_in, w_bc, tmp_path):
    with pytest.raises(testbench.BenchError, match="coupling weight"):
        testbench.bench_loop(point, spice.corner("tt"), tmp_path, w_in, w_bc)


# pair against replica

@pytest.mark.parametrize("name", CORNERS)
def test_pair_offset_from_channel_length_modulation(pair, point, name):
    figures = pair[name]
    assert figures["irep_ua"] == pytest.approx(point.ib_ua, rel=1e-3)
    offset = figures["ipair_ua"] / (point.ratio * figures["irep_ua"]) - 1
    hand = figures["gds1_us"] / figures["id1_ua"] * (figures["vds_pair_v"] - figures["vds_rep_v"])
    assert offset == pytest.approx(hand, rel=0.10, abs=2e-4)


@pytest.mark.parametrize("name", CORNERS)
def test_pair_matches_the_loop(pair, loop, name):
    assert pair[name]["ipair_ua"] == pytest.approx(loop[name]["ipair_ua"], rel=2e-3)
    # the loop's RX carries A's offset current, which moves VREF by a fraction of a millivolt
    assert pair[name]["vds_rep_v"] == pytest.approx(loop[name]["vref_v"], abs=1e-3)
    assert pair[name]["vfg_v"] == pytest.approx(loop[name]["vfg_reset_v"], abs=1e-3)


def test_pair_unreachable_replica_current(write_variant):
    point = design_module.load(write_variant({"design": {"ib_ua": 10e3}}))
    with pytest.raises(spice.SpiceError, match="no gate voltage"):
        testbench.bench_pair(point, spice.corner("tt"), RUNS / "pair_10ma" / "tt", vout_cm=0.75)


@pytest.mark.parametrize("vout_cm", [0.0, 1.4, -0.1, float("nan")])
def test_pair_drain_outside_the_supply(point, vout_cm, tmp_path):
    with pytest.raises(testbench.BenchError, match="outside the supply"):
        testbench.bench_pair(point, spice.corner("tt"), tmp_path, vout_cm=vout_cm)


# Block I on the fgquad netlist

@pytest.fixture(scope="module")
def quad_netlist(point):
    path = RUNS / "fgquad.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    netlist.write(point, "fgquad", path)
    return path


@pytest.fixture(scope="module")
def levels(block1, loop):
    """vbc at the gate voltage of the nominal current and x at VREF, both at tt."""
    return {"vbc": block1["tt"]["vg_v"], "vref": loop["tt"]["vref_v"]}


@pytest.fixture(scope="module")
def fgblock1(point, quad_netlist, levels):
    return testbench.bench_fgblock1(point, spice.corner("tt"), RUNS / "fgblock1" / "tt", quad_netlist, **levels)


def run_fgblock1_deck(deck, name):
    return spice.run(deck, RUNS / name / "tt", expect=testbench.FGBLOCK1_FIGURES)


def test_fgblock1_gain_has_the_sign_of_the_input(fgblock1):
    assert fgblock1["adm_signed"] > 0
    assert fgblock1["gate_gain"] > 0
    assert fgblock1["adm_db"] == pytest.approx(db(fgblock1["adm_signed"]), abs=1e-6)
    assert fgblock1["adm_signed"] == pytest.approx(fgblock1["wdm"] * fgblock1["gate_gain"], rel=1e-5)


def test_fgblock1_gate_gain_matches_block1(fgblock1, block1):
    assert fgblock1["gate_gain"] == pytest.approx(block1["tt"]["adm_re"], rel=0.02)


@pytest.mark.xfail(strict=True, reason="listed miss asaku:case:fgblock1_weight_margin: with moving drains the weight "
                   "sits 4.9993% below the schematic's held weight, whose switch carries its drawn junction; the "
                   "5% bar passed by 4e-6 before the junctions were drawn")
def test_fgblock1_weight_below_the_held_drain_weight(fgblock1, point):
    held = coupling.gate(point, spice.corner("tt"), devices.load())
    assert fgblock1["wdm"] < 0.95 * held.w_in


def test_fgblock1_weight_from_the_coupling_model(fgblock1, point):
    model = coupling.gate(point, spice.corner("tt"), devices.load(), drain_gain=fgblock1["gate_gain"],
                          differential=True)
    assert fgblock1["wdm"] == pytest.approx(model.w_in, rel=0.01)


def test_fgblock1_pair_current_from_the_release_offset(fgblock1, block1, point):
    # both sides move with the held offset of the gates from vbc
    slope = 2 * block1["tt"]["gm1_us"] / point.ipair_nominal_ua
    hand = point.ipair_nominal_ua * (1 + slope * fgblock1["fg_offset_mv"] * 1e-3)
    assert fgblock1["fg_offset_mv"] < 0
    assert fgblock1["ipair_ua"] == pytest.approx(hand, rel=2e-3)


def test_fgblock1_settled(fgblock1):
    assert abs(fgblock1["settling_ppm"]) < 10


def test_fgblock1_swapped_drains_turn_the_sign(fgblock1, point, quad_netlist, levels):
    deck = testbench.fgblock1_deck(point, spice.corner("tt"), quad_netlist, **levels)
    assert deck.count("\nXq outn outp ") == 1
    swapped = run_fgblock1_deck(deck.replace("\nXq outn outp ", "\nXq outp outn "), "fgblock1_swapped")
    assert swapped["adm_signed"] < 0
    assert swapped["gate_gain"] < 0
    assert swapped["adm_db"] == pytest.approx(fgblock1["adm_db"], abs=0.01)


def test_fgblock1_pair_off_prints_nothing(point, quad_netlist, levels):
    folder = RUNS / "fgblock1_off" / "tt"
    with pytest.raises(spice.SpiceError, match="pair current after release") as caught:
        testbench.bench_fgblock1(point, spice.corner("tt"), folder, quad_netlist, 0.2, levels["vref"])
    assert str(folder / "run.log") in str(caught.value)
    assert not set(spice.figures((folder / "run.log").read_text())) & set(testbench.FGBLOCK1_FIGURES)


@pytest.mark.parametrize("side", [-1, 1], ids=["low", "high"])
@pytest.mark.parametrize("error, passes", [(testbench.FGBLOCK1_PAIR_TOLERANCE * (1 - 1e-7), True),
                                           (testbench.FGBLOCK1_PAIR_TOLERANCE * 1.005, False)],
                         ids=["at_limit", "past_limit"])
def test_fgblock1_pair_current_limit(fgblock1, point, quad_netlist, levels, side, error, passes, tmp_path):
    # a target that puts the bench's own current this far off it, below or above
    target = fgblock1["ipair_ua"] / (1 + side * error)
    run = lambda: testbench.bench_fgblock1(point, spice.corner("tt"), tmp_path, quad_netlist, **levels,
                                           target_ua=target)
    if passes:
        assert run()["ipair_ua"] == fgblock1["ipair_ua"]
    else:
        with pytest.raises(spice.SpiceError, match="pair current after release"):
            run()


@pytest.fixture(scope="module")
def early_settling(point, quad_netlist, levels):
    """Settling 20 ns after the step, about four time constants, with the check opened."""
    times = {"early": testbench.FGBLOCK1_TIMES["step"] + 20}
    deck = testbench.fgblock1_deck(point, spice.corner("tt"), quad_netlist, **levels, times=times,
                                   settle_tolerance=1.0)
    return times, abs(run_fgblock1_deck(deck, "fgblock1_early")["settling_ppm"]) * 1e-6


@pytest.mark.parametrize("scale, passes", [(1 + 1e-6, True), (1 - 1e-3, False)], ids=["at_limit", "past_limit"])
def test_fgblock1_settling_limit(early_settling, point, quad_netlist, levels, scale, passes):
    times, settling = early_settling
    assert settling > 10 * testbench.FGBLOCK1_SETTLE_TOLERANCE
    deck = testbench.fgblock1_deck(point, spice.corner("tt"), quad_netlist, **levels, times=times,
                                   settle_tolerance=settling * scale)
    if passes:
        run_fgblock1_deck(deck, "fgblock1_settle_limit")
    else:
        with pytest.raises(spice.SpiceError, match="have not settled"):
            run_fgblock1_deck(deck, "fgblock1_settle_past")


def test_fgblock1_default_settling_check_sees_an_early_read(early_settling, point, quad_netlist, levels):
    deck = testbench.fgblock1_deck(point, spice.corner("tt"), quad_netlist, **levels, times=early_settling[0])
    with pytest.raises(spice.SpiceError, match="have not settled"):
        run_fgblock1_deck(deck, "fgblock1_settle_default")


def test_fgblock1_without_netlist(point, tmp_path):
    with pytest.raises(testbench.BenchError, match="cannot read the fgquad netlist"):
        testbench.bench_fgblock1(point, spice.corner("tt"), tmp_path, tmp_path / "fgquad.spice", 0.5, 0.75)
    assert not (tmp_path / "run.sp").exists()


@pytest.mark.parametrize("case, message", [("bench_fgquad_ports.spice", "fgquad has the ports d2 d1 vsp"),
                                           ("bench_fgquad_none.spice", "no .subckt fgquad")])
def test_fgblock1_wrong_netlist(point, case, message, tmp_path):
    with pytest.raises(testbench.BenchError, match=re.escape(message)):
        testbench.bench_fgblock1(point, spice.corner("tt"), tmp_path, CASES / case, 0.5, 0.75)


@pytest.mark.parametrize("vbc, vref", [(0.0, 0.75), (0.5, 1.4), (-0.1, 0.75), (float("nan"), 0.75), (0.5, None)])
def test_fgblock1_levels_outside_the_supply(point, quad_netlist, vbc, vref, tmp_path):
    with pytest.raises(testbench.BenchError, match="outside the supply"):
        testbench.bench_fgblock1(point, spice.corner("tt"), tmp_path, quad_netlist, vbc, vref)


# design entries

BENCHES = {
    "bench_block1": lambda point, folder: testbench.bench_block1(point, spice.corner("tt"), folder),
    "bench_mirror": lambda point, folder: testbench.bench_mirror(point, spice.corner("tt"), folder),
    "bench_loop": lambda point, folder: testbench.bench_loop(point, spice.corner("tt"), folder, W_IN, W_BC),
    "bench_pair": lambda point, folder: testbench.bench_pair(point, spice.corner("tt"), folder, 0.75),
    "bench_fgblock1": lambda point, folder: testbench.bench_fgblock1(point, spice.corner("tt"), folder,
                                                                     ROOT / "build" / "spice" / "fgquad.spice",
                                                                     0.5, 0.75),
}


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_m3d(bench, tmp_path):
    point = design_module.load(CASES / "bench_no_m3d.toml")
    with pytest.raises(DesignError) as caught:
        BENCHES[bench](point, tmp_path)
    assert f"missing device entry [device.M3d], which {bench} needs" in str(caught.value)
    assert not (tmp_path / "run.sp").exists()


@pytest.mark.parametrize("bench", BENCHES)
def test_m3d_of_the_wrong_type(bench, write_variant, tmp_path):
    point = design_module.load(write_variant({"device": {"M3d": {"type": "nfet_01v8_lvt"}}}))
    with pytest.raises(DesignError, match=r"\[device.M3d\] must be pfet_01v8_lvt for " + bench):
        BENCHES[bench](point, tmp_path)


def test_garbled_m3d(write_variant):
    with pytest.raises(DesignError, match=r"\[device.M3d\]: 'w' must be a number"):
        design_module.load(write_variant({"device": {"M3d": {"w": "0.8um"}}}))


@pytest.mark.parametrize("case, bench, table", [("bench_no_ea.toml", "bench_loop", "[ea]"),
                                                ("bench_no_bias.toml", "bench_mirror", "[bias]")])
def test_missing_table(case, bench, table, tmp_path):
    point = design_module.load(CASES / case)
    with pytest.raises(DesignError, match=re.escape(f"missing table {table}, which {bench} needs")):
        BENCHES[bench](point, tmp_path)


# corner runner

def fake_bench(corner, folder, scale):
    time.sleep(0.05)
    if corner.name in ("ss_hot", "fs_cold"):
        raise spice.SpiceError(f"{folder / 'run.log'}: error: timestep too small")
    return {"temp": corner.temp * scale}


def test_run_corners_keys_each_corner(tmp_path):
    chosen = [spice.corner(name) for name in ("tt", "ff_hot", "sf_cold")]
    results = testbench.run_corners(fake_bench, chosen, tmp_path, scale=2)
    assert results == {"tt": {"temp": 54}, "ff_hot": {"temp": 250}, "sf_cold": {"temp": -80}}
    assert list(results) == ["tt", "ff_hot", "sf_cold"]


def test_run_corners_holds_to_the_job_count(tmp_path):
    running, most, lock = [0], [0], threading.Lock()

    def counting(corner, folder):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return {}

    testbench.run_corners(counting, spice.corners(), tmp_path, jobs=3)
    assert most[0] == 3


def test_run_corners_names_every_failed_corner_and_log(tmp_path):
    with pytest.raises(testbench.BenchError) as caught:
        testbench.run_corners(fake_bench, spice.corners(), tmp_path, scale=1)
    message = str(caught.value)
    assert "fake_bench failed at 2 of 9:" in message
    for name in ("ss_hot", "fs_cold"):
        assert f"{name}: {tmp_path / name / 'run.log'}: error: timestep too small" in message
    assert "tt:" not in message


def test_run_corners_with_no_corners(tmp_path):
    with pytest.raises(testbench.BenchError, match="no corners"):
        testbench.run_corners(fake_bench, [], tmp_path, scale=1)


def test_generated_cases_match_the_design_point():
    import importlib.util
    spec = importlib.util.spec_from_file_location("bench_cases", CASES / "bench_cases.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    text = script.SOURCE.read_text()
    for name, table in script.CASES.items():
        committed = (CASES / name).read_text().split("\n", 1)[1]
        assert committed == script.without(text, table), f"{name} is stale: run tests/cases/bench_cases.py"
