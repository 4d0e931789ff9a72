"""Hand figures against ngspice: each kind at one point, gain and bandwidth at every corner."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import design as design_module
from . import coupling, devices, equations, parasitics, pending, spice, testbench

KEY = "asaku:compare"

# (relative, absolute) tolerance of each kind; a point holds within either
TOLERANCE = {
    "current": (0.02, 0.0),
    "gm": (0.10, 0.0),
    "rout": (0.20, 0.0),
    "gain": (0.20, 0.0),
    "bandwidth": (0.20, 0.0),
    "worst_gain": (0.0, 0.5),
    "worst_bandwidth": (0.05, 0.0),
    "mirror_error": (0.25, 0.5),
    "loop_gain": (0.25, 0.0),
    "cmrr": (0.0, 3.0),
    "headroom": (0.0, 0.02),
    "deviation": (0.0, 0.5),
    "vbc": (0.0, 0.03),
}
UNITS = {"current": "uA", "gm": "uS", "rout": "kOhm", "gain": "dB", "bandwidth": "MHz",
         "worst_gain": "dB", "worst_bandwidth": "MHz",
         "mirror_error": "%", "loop_gain": "", "cmrr": "dB", "vbc": "V", "headroom": "V", "deviation": "%"}
POINT_CORNERS = ("tt", "ff_hot")


class CompareError(RuntimeError):
    pass


@dataclass
class Row:
    kind: str
    corner: str
    hand: float
    simulated: float
    run: str
    note: str = ""

    @property
    def key(self):
        return f"{KEY}:{self.kind}:{self.corner}"

    @property
    def difference(self):
        return self.hand - self.simulated

    @property
    def holds(self):
        relative, absolute = TOLERANCE[self.kind]
        if any(math.isnan(value) or math.isinf(value) for value in (self.hand, self.simulated)):
            return False
        if self.kind == "gain":
            # a gain holds within the ratio 1 + relative either way
            return abs(self.difference) <= 20 * math.log10(1 + relative)
        return abs(self.difference) <= max(relative * abs(self.simulated), absolute)


# comparisons

def gain_db(linear):
    return 20 * math.log10(linear)


def block_rows(hand, simulated, corner, run, w_in):
    """Block I at one corner: gate-referred gain and bandwidth; current, gm and Rout at the point corners."""
    rows = [Row("gain", corner, hand.adm_db - gain_db(w_in), simulated["adm_db"], run),
            Row("bandwidth", corner, hand.bw_mhz, simulated["bw_mhz"], run)]
    if corner in POINT_CORNERS:
        # the output CM is the drain voltage that the pair's headroom is taken from
        rows += [Row("gm", corner, hand.gm1_us, simulated["gm1_us"], run),
                 Row("rout", corner, hand.rout_kohm, simulated["rout_kohm"], run),
                 Row("headroom", corner, hand.vout_cm_v, simulated["vout_cm_v"], run, "output CM")]
    return rows


def worst_rows(hand, simulated):
    """The worst corner of gain and of bandwidth by the equations against ngspice at all corners.

    The row holds when ngspice's figure at the equations' worst corner lies within a tie band of
    ngspice's own worst, so that a near tie between two corners is no miss."""
    rows = []
    for kind, field in (("worst_gain", "adm_db"), ("worst_bandwidth", "bw_mhz")):
        corner, _ = equations.worst(hand, lambda figure: getattr(figure, field))
        # ngspice's gain is gate-referred: add each corner's own w_in
        measured = {name: figures[field] + (gain_db(hand[name].w_in_dm) if field == "adm_db" else 0.0)
                    for name, figures in simulated.items()}
        simulated_corner = min(measured, key=measured.get)
        note = f"equations {corner}, ngspice {simulated_corner}"
        rows.append(Row(kind, "all", measured[corner], measured[simulated_corner], "block1", note))
    return rows


def mirror_rows(hand, simulated, corner, run):
    return [Row("mirror_error", corner, hand.mirror_error_pct["plain"], simulated["error_plain_pct"], run)]


def pair_rows(design, hand, simulated, corner, run):
    """N times IB, moved by channel-length modulation for the drain difference that the bench applies."""
    gds_id = hand.gds1_us / (design.ipair_nominal_ua / 2)
    expected = design.ratio * design.ib_ua * (1 + gds_id * (simulated["vds_pair_v"] - simulated["vds_rep_v"]))
    return [Row("current", corner, expected, simulated["ipair_ua"], run)]


def loop_rows(design, hand, simulated, corner, run):
    # pair current against its stated nominal with the loop closed, at the reset CM
    deviation = abs(simulated["ipair_ua"] / design.ipair_nominal_ua - 1) * 100
    rows = [Row("loop_gain", corner, hand.t_10k, simulated["t_10k"], run),
            Row("cmrr", corner, hand.cmrr_db, simulated["cmrr_db"], run),
            Row("deviation", corner, hand.pair_deviation_pct, deviation, run, "pair current at the reset CM")]
    for vcm, name in ((0.35, "vbc_cm035_v"), (0.8, "vbc_cm080_v")):
        rows.append(Row("vbc", f"{corner}:{vcm}", hand.vbc_v[(equations.VCM_RESET, vcm)], simulated[name], run))
    return rows


# pending rows

def results(rows):
    """{key: holds} with a key holding only where every row under it holds."""
    found = {}
    for row in rows:
        found[row.key] = found.get(row.key, True) and row.holds
    return found


def table(rows):
    lines = ["| kind | point | hand | ngspice | difference | tolerance | result | run |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        relative, absolute = TOLERANCE[row.kind]
        tolerance = " or ".join(part for part in (f"{relative:.0%}" if relative else "",
                                                  f"{absolute:g} {UNITS[row.kind]}" if absolute else "") if part)
        result = "holds" if row.holds else "miss"
        note = f" ({row.note})" if row.note else ""
        lines.append(f"| {row.kind} | {row.corner}{note} | {row.hand:.4g} | {row.simulated:.4g} | "
                     f"{row.difference:+.3g} | {tolerance} | {result} | {row.run} |")
    return "\n".join(lines) + "\n"


# runs

def run(design, out, jobs=3):
    """Every comparison. Returns the rows."""
    table = devices.load()
    wiring = parasitics.read_table(parasitics.TABLE)
    corners = spice.corners()
    # the benches carry no output wiring, so neither do the hand figures held against them
    hand = equations.all_corners(design, table, corners, wiring, wiring_ff=0.0)
    out = Path(out)

    block = testbench.run_corners(testbench.bench_block1, corners, out / "block1", jobs, point=design)
    rows = []
    for corner in corners:
        rows += block_rows(hand[corner.name], block[corner.name], corner.name, f"block1/{corner.name}",
                           hand[corner.name].w_in_dm)
    rows += worst_rows(hand, block)

    for name in POINT_CORNERS:
        corner = spice.corner(name)
        figures = hand[name]
        mirror = testbench.bench_mirror(design, corner, out / "mirror" / name)
        rows += mirror_rows(figures, mirror, name, f"mirror/{name}")
        pair = testbench.bench_pair(design, corner, out / "pair" / name, block[name]["vout_cm_v"])
        rows += pair_rows(design, figures, pair, name, f"pair/{name}")

        # the loop bench couples ideally with one w_in, so the hand figures take the same
        same = (figures.w_in_cm, figures.w_in_cm, figures.w_bc)
        loop_hand = equations.corner_figures(design, table, corner, wiring, weights=same, wiring_ff=0.0)
        loop = testbench.bench_loop(design, corner, out / "loop" / name, figures.w_in_cm, figures.w_bc)
        rows += loop_rows(design, loop_hand, loop, name, f"loop/{name}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m asaku.compare",
                                     description="hand figures against ngspice benches")
    parser.add_argument("--design", default="designs/fgamp.toml")
    parser.add_argument("--out", default="build/compare")
    parser.add_argument("--pending", default=str(pending.PENDING))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        design = design_module.load(args.design)
        listed = pending.keys(args.pending)
        rows = run(design, args.out, args.jobs)
    except (design_module.DesignError, devices.TableError, spice.SpiceError, equations.EquationError,
            CompareError, parasitics.ParasiticError, coupling.CouplingError, pending.PendingError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2

    report = table(rows)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "report.md").write_text(report)
    print(report, end="")
    unlisted, stale = pending.verdict(results(rows), listed, KEY + ":")
    misses = [row for row in rows if not row.holds]
    for key in unlisted:
        print(f"compare: {key}: miss not listed in {args.pending}")
    for key in stale:
        print(f"compare: {key}: listed in {args.pending} but nothing misses there")
    print(f"compare: {len(rows)} comparisons, {len(misses)} misses, {len(misses) - len(unlisted)} of them listed")
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
