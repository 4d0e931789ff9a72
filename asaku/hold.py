"""fgamp's reset state: the longest time between resets (benches/hold.sp) and a second reset from the
state that leakage leaves (benches/reentry.sp), at the nine corners and from 125 C to -40 C."""

import math
from pathlib import Path

from . import block, spice
from . import design as design_module

# the refresh interval that the README promises
REFRESH_MS = 20.0
PAIR_MAX_PCT = 5.0
REENTRY_MAX_PCT = 5.0
# the decks read the drift from 50 us after release
LEAST_HOLD_MS = 0.1
# the long transient at the least longest hold, as shares of it: the row holds at the first, not the second
CHECK_SHARES = (0.9, 1.1)
# 125 C state carried over as initial conditions to a second reset at -40 C, same process
HOT_TO_COLD = [("ss_hot", "ss_cold"), ("ff_hot", "ff_cold"), ("sf_hot", "sf_cold"), ("fs_hot", "fs_cold")]
# the carried state must be where the cold run starts
CARRY_TOLERANCE_MV = 1.0
# how far outside the supply a carried node may lie
CARRY_MARGIN_V = 0.3
HOLD_FIGURES = ["ipair_dev_pct", "vbc_drift_mv_ms", "vbc_hold_mv", "top_left_mv", "bottom_left_mv",
                "vbc_lo_v", "vbc_hi_v", "vcm_top_v", "vcm_bottom_v"]
REENTRY_FIGURES = ["ipair_first_ua", "ipair_second_ua", "reentry_dev_pct", "idd_peak_ua", "vbc_before_v",
                   "cz2_before_v"]
CARRY_FIGURES = ["ipair_second_ua", "idd_peak_ua", "vbc_before_v", "cz2_before_v"]
KEY = "asaku:reset_state"


class HoldError(block.BlockError):
    pass


def hold_params(t_hold_ms):
    if not block.is_number(t_hold_ms) or t_hold_ms < LEAST_HOLD_MS:
        raise HoldError(f"t_hold = {t_hold_ms!r} ms: the decks need a number of at least {LEAST_HOLD_MS:g} ms")
    return {"t_hold": f"{t_hold_ms:g}m", "vcm_reset": block.VCM_RESET, "cload": block.CLOAD}


def run_hold(point, corner, folder, t_hold_ms):
    text = block.bench_deck("hold", point, corner, folder, hold_params(t_hold_ms))
    found = spice.run(text, folder, HOLD_FIGURES)
    return {name: found[name] for name in HOLD_FIGURES} | {"t_hold_ms": t_hold_ms}


def state_readout(nodes):
    reads = [f"meas tran {block.node_key(node)} find v({node}) at=$&t_second" for node in nodes]
    return "\n".join([".control", *reads, ".endc"]) + "\n"


def run_reentry(point, corner, folder, t_hold_ms, nodes=block.NODES):
    """A second reset after the hold, and the voltage of each of nodes at the end of the hold."""
    text = block.bench_deck("reentry", point, corner, folder, hold_params(t_hold_ms), state_readout(nodes))
    found = spice.run(text, folder, REENTRY_FIGURES + [block.node_key(node) for node in nodes])
    figures = {name: found[name] for name in REENTRY_FIGURES}
    figures["state"] = {node: found[block.node_key(node)] for node in nodes}
    return figures


def carry_lines(state, vdd):
    """.ic cards of a carried state, and a read-back of every node at the start of the run."""
    low, high = -CARRY_MARGIN_V, vdd + CARRY_MARGIN_V
    if not state:
        raise HoldError("carried state: no nodes")
    for node, value in state.items():
        if not block.is_number(value) or not low <= value <= high:
            raise HoldError(f"carried state: v({node}) = {value!r} cannot be set up (between {low:g} and {high:g} V)")
    cards = [f".ic v({node})={value:.9g}" for node, value in state.items()]
    reads = [f"let start_{block.node_key(node)} = v({node})[0]" for node in state]
    names = " ".join(f"start_{block.node_key(node)}" for node in state)
    return "\n".join(cards + [".control", *reads, f"print {names}", ".endc"]) + "\n"


def run_carried(point, corner, folder, state):
    """The second reset at corner, from a state carried over from another run."""
    params = hold_params(LEAST_HOLD_MS) | {"carry": 1}
    text = block.bench_deck("reentry", point, corner, folder, params, carry_lines(state, corner.vdd))
    starts = [f"start_{block.node_key(node)}" for node in state]
    found = spice.run(text, folder, CARRY_FIGURES + starts)
    missed = [node for node, start in zip(state, starts)
              if abs(found[start] - state[node]) * 1e3 > CARRY_TOLERANCE_MV]
    if missed:
        raise HoldError(f"{corner.name}: the carried state was not set up at {', '.join(missed)}")
    return {name: found[name] for name in CARRY_FIGURES}


def longest_hold_ms(figures):
    """The hold at which VBC at one end of the CM range reaches the end of A's range, drift extrapolated."""
    drift = figures["vbc_drift_mv_ms"]
    if not block.is_number(drift):
        raise HoldError(f"vbc_drift_mv_ms = {drift!r} is not a number")
    if drift == 0:
        return math.inf
    left = figures["top_left_mv"] if drift > 0 else figures["bottom_left_mv"]
    return figures["t_hold_ms"] + left / abs(drift)


def least(values):
    """(key, value) of the least value; the first key on a tie."""
    if not values:
        raise HoldError("nothing to pick the least from")
    return min(values.items(), key=lambda item: item[1])


def hold_results(figures):
    return {f"{KEY}:hold_pair_current:{corner}": f["ipair_dev_pct"] <= PAIR_MAX_PCT for corner, f in figures.items()}


def check_results(corner, checks):
    """The long transients at shares of the least longest hold: the row holds below it and not above."""
    below, above = (checks[share]["ipair_dev_pct"] for share in CHECK_SHARES)
    return {f"{KEY}:longest_hold_check:{corner}": below <= PAIR_MAX_PCT < above}


def reentry_results(figures, carried, cold_first):
    results = {f"{KEY}:reentry:{corner}": f["reentry_dev_pct"] <= REENTRY_MAX_PCT for corner, f in figures.items()}
    for (hot, cold), f in carried.items():
        results[f"{KEY}:reentry:{hot}_to_{cold}"] = carried_deviation(f, cold_first[cold]) <= REENTRY_MAX_PCT
    return results


def carried_deviation(figures, first_ua):
    return abs(figures["ipair_second_ua"] / first_ua - 1) * 100


def duration(ms):
    if math.isinf(ms):
        return "no drift"
    if ms >= 60e3:
        return f"{ms / 60e3:.1f} min"
    return f"{ms / 1e3:.1f} s" if ms >= 1e3 else f"{ms:.1f} ms"


def hold_table(figures):
    heads = ["corner", "VBC drift mV/ms", "VBC at 0.35 V", "left at the top mV", "VBC at 0.8 V",
             "left at the bottom mV", "longest hold", f"pair deviation after {REFRESH_MS:g} ms %"]
    rows = [[corner, f"{f['vbc_drift_mv_ms']:.4g}", f"{f['vbc_lo_v']:.3f}", f"{f['top_left_mv']:.0f}",
             f"{f['vbc_hi_v']:.3f}", f"{f['bottom_left_mv']:.0f}", duration(longest_hold_ms(f)),
             f"{f['ipair_dev_pct']:.2f}"] for corner, f in figures.items()]
    return block.table(heads, rows)


def check_table(corner, longest, checks):
    rows = [[f"{share:g} x {longest:.1f} ms", f"{checks[share]['ipair_dev_pct']:.2f}",
             f"{checks[share]['vcm_top_v']:.3f}"] for share in CHECK_SHARES]
    return block.table([f"hold at {corner}", "pair deviation %", "CM where the pair comes within 5% V"], rows)


def reentry_table(figures, carried, cold_first):
    heads = ["corner", "first read uA", "second read uA", "deviation %", "peak supply in the second reset uA",
             "VBC before it V", "cz2 before it V"]
    rows = [[corner, f"{f['ipair_first_ua']:.2f}", f"{f['ipair_second_ua']:.2f}", f"{f['reentry_dev_pct']:.2f}",
             f"{f['idd_peak_ua']:.1f}", f"{f['vbc_before_v']:.3f}", f"{f['cz2_before_v']:.3f}"]
            for corner, f in figures.items()]
    rows += [[f"{hot} to {cold}", f"{cold_first[cold]:.2f}", f"{f['ipair_second_ua']:.2f}",
              f"{carried_deviation(f, cold_first[cold]):.2f}", f"{f['idd_peak_ua']:.1f}", f"{f['vbc_before_v']:.3f}",
              f"{f['cz2_before_v']:.3f}"] for (hot, cold), f in carried.items()]
    return block.table(heads, rows)


def run_all(point, out, jobs):
    out = Path(out)
    corners = spice.corners()
    by_name = {corner.name: corner for corner in corners}
    holds = spice.each(lambda corner: run_hold(point, corner, out / "hold" / corner.name, REFRESH_MS), corners,
                       jobs, "hold", error=HoldError)
    worst, longest = least({name: longest_hold_ms(f) for name, f in holds.items()})
    checks = spice.each(lambda share: run_hold(point, by_name[worst], out / "check" / f"{worst}_{share:g}",
                                               share * longest), CHECK_SHARES, jobs, "hold check",
                        key=lambda share: share, error=HoldError)
    reentries = spice.each(lambda corner: run_reentry(point, corner, out / "reentry" / corner.name, REFRESH_MS),
                           corners, jobs, "reentry", error=HoldError)
    carried = spice.each(lambda pair: run_carried(point, by_name[pair[1]], out / "carried" / f"{pair[0]}_to_{pair[1]}",
                                                  reentries[pair[0]]["state"]),
                         HOT_TO_COLD, jobs, "reentry carried", key=lambda pair: pair, error=HoldError)
    return holds, (worst, longest, checks), reentries, carried


def main(argv=None):
    import sys

    from . import pending

    parser = pending.runner("python3 -m asaku.hold", "longest time between resets and re-entry of fgamp",
                            "build/hold")
    args = parser.parse_args(argv)
    try:
        listed = pending.keys(args.pending)
        point = design_module.load(args.design)
        holds, (worst, longest, checks), reentries, carried = run_all(point, args.out, args.jobs)
        cold_first = {cold: reentries[cold]["ipair_first_ua"] for _, cold in HOT_TO_COLD}
        results = hold_results(holds) | check_results(worst, checks) | reentry_results(reentries, carried, cold_first)
    except (design_module.DesignError, spice.SpiceError, pending.PendingError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 2
    print(f"Hold of {REFRESH_MS:g} ms after a reset at {block.VCM_RESET} V, then the CM from 0 V up "
          f"(runs {args.out}/hold/CORNER)\n")
    print(hold_table(holds))
    print(f"Least longest hold {longest:.1f} ms at {worst}, against long transients (runs {args.out}/check)\n")
    print(check_table(worst, longest, checks))
    print(f"Second reset after a hold of {REFRESH_MS:g} ms (runs {args.out}/reentry/CORNER), and from the 125 C "
          f"state at -40 C (runs {args.out}/carried)\n")
    print(reentry_table(reentries, carried, cold_first), end="")
    unlisted, stale = pending.report(results, listed, KEY + ":", "hold", args.pending)
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    raise SystemExit(main())
