import math
from pathlib import Path

import pytest

from asaku import block, coupling, hold, leakage, spice
from asaku import design as design_module
from asaku.layout import junctions

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "fgamp.limits.toml"
CASES = ROOT / "tests" / "cases"
# runs ngspice; ngspice is on PATH in CI, so these never skip
ngspice = pytest.mark.ngspice


def corner(name):
    return spice.corner(name, LIMITS)


@pytest.fixture(scope="module")
def point():
    return design_module.load(ROOT / "designs" / "fgamp.toml")


def hold_figures(drift, top=300.0, bottom=200.0, t_hold_ms=20.0):
    return {"vbc_drift_mv_ms": drift, "top_left_mv": top, "bottom_left_mv": bottom, "t_hold_ms": t_hold_ms}


# hold time and carried state

@pytest.mark.parametrize("t_hold_ms", [0.099, -1.0, math.nan, math.inf, "20m", True, None])
def test_hold_refused(t_hold_ms):
    with pytest.raises(hold.HoldError, match="t_hold"):
        hold.hold_params(t_hold_ms)


def test_least_hold_accepted():
    assert hold.hold_params(hold.LEAST_HOLD_MS)["t_hold"] == "0.1m"


@pytest.mark.parametrize("value", [1.71, -0.31, math.nan, "0.5", None])
def test_carried_state_refused_with_its_node(value):
    with pytest.raises(hold.HoldError, match=r"v\(xdut.vbc\)"):
        hold.carry_lines({"xdut.x": 0.8, "xdut.vbc": value}, 1.4)


def test_empty_carried_state_refused():
    with pytest.raises(hold.HoldError, match="no nodes"):
        hold.carry_lines({}, 1.4)


def test_carried_state_cards():
    lines = hold.carry_lines({"xdut.vbc": 0.69, "outp": -0.3, "xdut.x": 1.7}, 1.4).splitlines()
    assert lines[:3] == [".ic v(xdut.vbc)=0.69", ".ic v(outp)=-0.3", ".ic v(xdut.x)=1.7"]


@pytest.mark.parametrize("offset_mv, refused", [(0.9, False), (1.1, True), (-1.1, True)])
def test_carried_state_must_be_where_the_run_starts(point, tmp_path, monkeypatch, offset_mv, refused):
    state = {"xdut.vbc": 0.69, "xdut.xquad.fg1": 0.5}

    def run(text, folder, expect):
        starts = {f"start_{block.node_key(node)}": value for node, value in state.items()}
        starts["start_node_xdut_xquad_fg1"] += offset_mv * 1e-3
        return starts | {name: 1.0 for name in hold.CARRY_FIGURES}
    monkeypatch.setattr(spice, "run", run)
    if refused:
        with pytest.raises(hold.HoldError, match="not set up at xdut.xquad.fg1"):
            hold.run_carried(point, corner("ss_cold"), tmp_path, state)
    else:
        assert hold.run_carried(point, corner("ss_cold"), tmp_path, state)["ipair_second_ua"] == 1.0


# longest hold

def test_rising_drift_runs_out_at_the_top():
    assert hold.longest_hold_ms(hold_figures(10.0)) == pytest.approx(20 + 30)


def test_falling_drift_runs_out_at_the_bottom():
    assert hold.longest_hold_ms(hold_figures(-10.0)) == pytest.approx(20 + 20)


def test_no_drift_has_no_longest_hold():
    assert hold.longest_hold_ms(hold_figures(0.0)) == math.inf


def test_range_already_gone_gives_a_hold_shorter_than_the_run():
    assert hold.longest_hold_ms(hold_figures(10.0, top=-50.0)) == pytest.approx(15)


@pytest.mark.parametrize("drift", [math.nan, "12", None])
def test_garbled_drift_fails(drift):
    with pytest.raises(hold.HoldError, match="vbc_drift_mv_ms"):
        hold.longest_hold_ms(hold_figures(drift))


@pytest.mark.parametrize("values, expected", [({"ff_hot": 36.3, "ss_hot": 44.1}, ("ff_hot", 36.3)),
                                              ({"ss_hot": 44.1, "ff_hot": 36.3}, ("ff_hot", 36.3))])
def test_least_in_both_orders(values, expected):
    assert hold.least(values) == expected


def test_least_of_nothing_fails():
    with pytest.raises(hold.HoldError):
        hold.least({})


# rows

@pytest.mark.parametrize("deviation, holds", [(5.0, True), (5.001, False)])
def test_hold_row_limit(deviation, holds):
    assert hold.hold_results({"tt": {"ipair_dev_pct": deviation}}) == {"asaku:reset_state:hold_pair_current:tt": holds}


@pytest.mark.parametrize("deviation, holds", [(5.0, True), (5.001, False)])
def test_reentry_row_limit(deviation, holds):
    results = hold.reentry_results({"tt": {"reentry_dev_pct": deviation}}, {}, {})
    assert results == {"asaku:reset_state:reentry:tt": holds}


@pytest.mark.parametrize("second, holds", [(25.19, True), (25.21, False), (22.81, True), (22.79, False)])
def test_carried_reentry_against_the_cold_first_read(second, holds):
    results = hold.reentry_results({}, {("ss_hot", "ss_cold"): {"ipair_second_ua": second}}, {"ss_cold": 24.0})
    assert results == {"asaku:reset_state:reentry:ss_hot_to_ss_cold": holds}


@pytest.mark.parametrize("below, above, holds", [(4.9, 5.1, True), (5.1, 22.0, False), (1.0, 4.9, False),
                                                 (5.1, 4.9, False)])
def test_long_transients_must_bracket_the_longest_hold(below, above, holds):
    checks = {0.9: {"ipair_dev_pct": below}, 1.1: {"ipair_dev_pct": above}}
    assert hold.check_results("ff_hot", checks) == {"asaku:reset_state:longest_hold_check:ff_hot": holds}


# decks

@ngspice
def test_short_hold_voids_the_deck(point, tmp_path):
    text = block.bench_deck("hold", point, corner("tt"), tmp_path, {"t_hold": "50u"})
    with pytest.raises(spice.SpiceError, match="exit status"):
        spice.run(text, tmp_path, hold.HOLD_FIGURES)
    assert "void: t_hold is under 100 us" in (tmp_path / "run.log").read_text()


@ngspice
def test_unsettled_first_reset_gives_no_figure(point, tmp_path):
    """A quarter of the bias current leaves the first read far from nominal, so the run is void."""
    params = hold.hold_params(hold.LEAST_HOLD_MS) | {"ibias_ua": 0.5}
    text = block.bench_deck("reentry", point, corner("tt"), tmp_path, params)
    with pytest.raises(spice.SpiceError, match="no figure reentry_dev_pct"):
        spice.run(text, tmp_path, hold.REENTRY_FIGURES)
    assert "void: the first reset did not settle" in (tmp_path / "run.log").read_text()


@ngspice
def test_drift_against_hand(point, tmp_path):
    """After release the loop makes up the charge that S1's gate-side junction leaks by raising VBC, so
    VBC drifts by I / Cbc."""
    hot = corner("ff_hot")
    switch = point["S1"]
    drawn = junctions.of(switch)
    leak = leakage.drain_leakage(leakage.junction(switch.type, switch.w, switch.l, hot), drawn["ad"], drawn["pd"], 0.45,
                                 hot.temp)
    cbc = coupling.mim_ff(point["Cbc1"].w, point["Cbc1"].l, hot) * 1e-15
    by_hand = leak / cbc
    simulated = hold.run_hold(point, hot, tmp_path, 2.0)["vbc_drift_mv_ms"]
    print(f"ff_hot: VBC drift {by_hand:.3f} mV/ms by hand ({leak * 1e12:.3f} pA on {cbc * 1e15:.0f} fF), "
          f"{simulated:.3f} by ngspice")
    assert simulated == pytest.approx(by_hand, rel=0.05)


@ngspice
def test_longest_hold_against_long_transients(point, tmp_path):
    hot = corner("fs_hot")
    longest = hold.longest_hold_ms(hold.run_hold(point, hot, tmp_path / "short", hold.REFRESH_MS))
    checks = {share: hold.run_hold(point, hot, tmp_path / f"{share:g}", share * longest) for share in hold.CHECK_SHARES}
    assert all(hold.check_results("fs_hot", checks).values())


@ngspice
def test_carried_state_continues_the_run(point, tmp_path):
    """The state at the end of a hold at ss_cold, carried to a new run at ss_cold, gives that run's own second
    reset."""
    cold = corner("ss_cold")
    straight = hold.run_reentry(point, cold, tmp_path / "straight", hold.LEAST_HOLD_MS)
    carried = hold.run_carried(point, cold, tmp_path / "carried", straight["state"])
    assert carried["ipair_second_ua"] == pytest.approx(straight["ipair_second_ua"], rel=1e-3)
    assert carried["vbc_before_v"] == pytest.approx(straight["vbc_before_v"], abs=1e-3)


@ngspice
def test_range_ends_against_cmsweep(point, tmp_path):
    """After a short hold the hold bench's VBC at 0.35 and 0.8 V is cmsweep's, which ramps at the same rate."""
    tt = corner("tt")
    held = hold.run_hold(point, tt, tmp_path / "hold", hold.LEAST_HOLD_MS)
    params = {"vcm_reset": block.VCM_RESET, "cload": block.CLOAD}
    swept = block.bench_deck("cmsweep", point, tt, tmp_path / "cmsweep", params)
    found = spice.run(swept, tmp_path / "cmsweep", ["vbc_lo_v", "vbc_hi_v"])
    assert held["vbc_lo_v"] == pytest.approx(found["vbc_lo_v"], abs=2e-3)
    assert held["vbc_hi_v"] == pytest.approx(found["vbc_hi_v"], abs=2e-3)


@ngspice
@pytest.mark.xfail(strict=True, reason="asaku:case:cm_step_lock: the reset after a fast CM return locks at ss -40 C")
def test_reset_after_a_fast_cm_return(point, tmp_path):
    """The input CM held at 0.8 V and stepped back to 0.625 V in 1 ns 20 ns before a second reset. X runs
    up, VREF follows it through RX out of A's input range, and VBC stalls, the lock of design review B1."""
    text = block.bench_deck("cm_step_reset", point, corner("ss_cold"), tmp_path, {}, decks=CASES)
    assert spice.run(text, tmp_path, ["step_dev_pct"])["step_dev_pct"] <= hold.REENTRY_MAX_PCT
