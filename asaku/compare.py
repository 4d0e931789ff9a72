"""Hand figures against ngspice benches at every corner, and the worst corners of both."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import design as design_module
from . import coupling, devices, equations, parasitics, pending, spice, testbench

KEY = "asaku:compare"

# (relative, absolute) tolerance of each kind; a point holds within either. Each lies well inside
# the margin of the budget it protects.
TOLERANCE = {
    "current": (0.01, 0.0),
    "gm": (0.05, 0.0),
    "rout": (0.10, 0.0),
    "gain": (0.0, 0.5),
    "gain_fg": (0.0, 0.5),
    "w_in_dm": (0.02, 0.0),
    "sign": (0.0, 0.0),
    "bandwidth": (0.08, 0.0),
    "headroom": (0.0, 0.01),
    "mirror_error": (0.15, 0.3),
    "loop_gain": (0.10, 0.0),
    "cmrr": (0.0, 1.5),
    "vref": (0.0, 0.01),
    "vbc": (0.0, 0.01),
    "deviation": (0.0, 0.3),
    "worst_gain": (0.0, 0.5),
    "worst_bandwidth": (0.05, 0.0),
    "worst_cmrr": (0.0, 1.0),
    "worst_vbc": (0.0, 0.01),
}
UNITS = {"current": "uA", "gm": "uS", "rout": "kOhm", "gain": "dB", "gain_fg": "dB", "w_in_dm": "", "sign": "", "bandwidth": "MHz", "headroom": "V",
         "mirror_error": "%", "loop_gain": "", "cmrr": "dB", "vref": "V", "vbc": "V", "deviation": "%",
         "worst_gain": "dB", "worst_bandwidth": "MHz", "worst_cmrr": "dB", "worst_vbc": "V"}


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
        if self.kind == "sign":
            return self.simulated != 0 and math.copysign(1, self.hand) == math.copysign(1, self.simulated)
        return abs(self.difference) <= max(relative * abs(self.simulated), absolute)


def gain_db(linear):
    return 20 * math.log10(linear)


# rows of one corner

def block_rows(hand, simulated, corner, run):
    """Block I: gate-referred gain and bandwidth, gm, Rout, and the output CM that the pair's headroom
    is taken from."""
    return [Row("gain", corner, hand.adm_db - gain_db(hand.w_in_dm), simulated["adm_db"], run, "gate-referred"),
            Row("bandwidth", corner, hand.bw_mhz, simulated["bw_mhz"], run),
            Row("gm", corner, hand.gm1_us, simulated["gm1_us"], run),
            Row("rout", corner, hand.rout_kohm, simulated["rout_kohm"], run),
            Row("headroom", corner, hand.vout_cm_v, simulated["vout_cm_v"], run, "output CM")]


def mirror_rows(hand, simulated, corner, run):
    return [Row("mirror_error", corner, hand.mirror_error_pct["plain"], simulated["error_plain_pct"], run)]


def pair_rows(design, hand, simulated, corner, run):
    """N times IB, moved by channel-length modulation for the drain difference that the bench applies."""
    gds_id = hand.gds1_us / (design.ipair_nominal_ua / 2)
    expected = design.ratio * design.ib_ua * (1 + gds_id * (simulated["vds_pair_v"] - simulated["vds_rep_v"]))
    return [Row("current", corner, expected, simulated["ipair_ua"], run, "pair at its replica's gate")]


def loop_rows(hand, simulated, corner, run):
    """The replica loop: T, CMRR, VREF, the pair current at the reset CM, its deviation over the CM range
    (reset at 0.625 V, as the bench runs it) and VBC at both ends of the range."""
    rows = [Row("loop_gain", corner, hand.t_10k, simulated["t_10k"], run),
            Row("cmrr", corner, hand.cmrr_db, simulated["cmrr_db"], run),
            Row("vref", corner, hand.vref_v, simulated["vref_v"], run),
            Row("current", f"{corner}:loop", hand.ipair_ua, simulated["ipair_ua"], run, "loop closed, reset CM"),
            Row("deviation", corner, hand.pair_deviation_reset_pct, simulated["ipair_dev_pct"], run,
                "over the CM range")]
    for vcm, name in ((0.35, "vbc_cm035_v"), (0.8, "vbc_cm080_v")):
        rows.append(Row("vbc", f"{corner}:{vcm}", hand.vbc_v[(equations.VCM_RESET, vcm)], simulated[name], run))
    return rows


def fgblock1_rows(hand, simulated, corner, run):
    """Block I on the extracted quad: the gain with the drains moving, the differential weight and the
    sense of (outp - outn) against (inp - inn)."""
    return [Row("gain_fg", corner, hand.adm_db, simulated["adm_db"], run, "extracted fgquad"),
            Row("w_in_dm", corner, hand.w_in_dm, simulated["wdm"], run, "extracted fgquad"),
            Row("sign", corner, 1.0, simulated["adm_signed"], run, "outp - outn over inp - inn")]


# worst corners

def worst_row(kind, hand, measured, key, lowest=True, run="", point="all"):
    """The corner where the equations find a figure worst, against ngspice's worst.

    The row holds when ngspice's figure at the equations' worst corner lies within a tie band of
    ngspice's own worst, so that a near tie between two corners is no miss."""
    if set(hand) != set(measured):
        raise CompareError(f"{kind}: the hand figures and ngspice cover different corners")
    corner, _ = equations.worst(hand, key, lowest)
    pick = min if lowest else max
    simulated_corner = pick(measured, key=measured.get)
    note = f"equations {corner}, ngspice {simulated_corner}"
    return Row(kind, point, measured[corner], measured[simulated_corner], run, note)


def worst_rows(hand, simulated):
    """Worst gain and bandwidth of Block I. ngspice's gain is gate-referred, so each corner's own w_in
    is added to it."""
    gains = {name: figures["adm_db"] + gain_db(hand[name].w_in_dm) for name, figures in simulated.items()}
    bandwidths = {name: figures["bw_mhz"] for name, figures in simulated.items()}
    return [worst_row("worst_gain", hand, gains, lambda figure: figure.adm_db, run="block1"),
            worst_row("worst_bandwidth", hand, bandwidths, lambda figure: figure.bw_mhz, run="block1")]


def worst_loop_rows(hand, simulated):
    """Worst CMRR and the two ends of VBC with the loop closed."""
    def column(name):
        return {corner: figures[name] for corner, figures in simulated.items()}

    return [worst_row("worst_cmrr", hand, column("cmrr_db"), lambda figure: figure.cmrr_db, run="loop"),
            worst_row("worst_vbc", hand, column("vbc_cm080_v"),
                      lambda figure: figure.vbc_v[(equations.VCM_RESET, 0.8)], run="loop", point="cm0.8"),
            worst_row("worst_vbc", hand, column("vbc_cm035_v"),
                      lambda figure: figure.vbc_v[(equations.VCM_RESET, 0.35)], lowest=False, run="loop",
                      point="cm0.35")]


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
        if row.kind == "sign":
            tolerance = "same sign"
        result = "holds" if row.holds else "miss"
        note = f" ({row.note})" if row.note else ""
        lines.append(f"| {row.kind} | {row.corner}{note} | {row.hand:.4g} | {row.simulated:.4g} | "
                     f"{row.difference:+.3g} | {tolerance} | {result} | {row.run} |")
    return "\n".join(lines) + "\n"


# runs

def loop_hand(design, table, corners, wiring, hand):
    """Hand figures with the loop bench's own coupling: one w_in for both modes."""
    return {corner.name: equations.corner_figures(design, table, corner, wiring, wiring_ff=0.0,
                                                  weights=(hand[corner.name].w_in_cm,) * 2 + (hand[corner.name].w_bc,))
            for corner in corners}


def each_corner(function, corners, jobs):
    return spice.each(function, corners, jobs, getattr(function, "__name__", "bench"), error=CompareError)


def run(design, out, jobs=2):
    """Every comparison at every corner. Returns the rows."""
    table_ = devices.load()
    wiring = parasitics.read_table(parasitics.TABLE)
    corners = spice.corners()
    out = Path(out)

    # the benches carry no output wiring, so neither do the hand figures held against them
    hand = equations.all_corners(design, table_, corners, wiring, wiring_ff=0.0)
    block = testbench.run_corners(testbench.bench_block1, corners, out / "block1", jobs, point=design)
    mirror = testbench.run_corners(testbench.bench_mirror, corners, out / "mirror", jobs, point=design)
    pair = each_corner(lambda corner: testbench.bench_pair(design, corner, out / "pair" / corner.name,
                                                           block[corner.name]["vout_cm_v"]), corners, jobs)
    hand_loop = loop_hand(design, table_, corners, wiring, hand)
    loop = each_corner(lambda corner: testbench.bench_loop(design, corner, out / "loop" / corner.name,
                                                           hand[corner.name].w_in_cm, hand[corner.name].w_bc),
                       corners, jobs)

    # the floating gates held at the gate voltage of the nominal current, x at VREF
    fgblock = each_corner(lambda corner: testbench.bench_fgblock1(
        design, corner, out / "fgblock1" / corner.name, coupling.EXTRACTED, block[corner.name]["vg_v"],
        loop[corner.name]["vref_v"]), corners, jobs)

    rows = []
    for corner in corners:
        name = corner.name
        rows += block_rows(hand[name], block[name], name, f"block1/{name}")
        rows += fgblock1_rows(hand[name], fgblock[name], name, f"fgblock1/{name}")
        rows += mirror_rows(hand[name], mirror[name], name, f"mirror/{name}")
        rows += pair_rows(design, hand[name], pair[name], name, f"pair/{name}")
        rows += loop_rows(hand_loop[name], loop[name], name, f"loop/{name}")
    rows += worst_rows(hand, block)
    rows += worst_loop_rows(hand_loop, loop)
    return rows


def main(argv=None):
    parser = pending.runner("python3 -m asaku.compare", "hand figures against ngspice benches",
                            "build/compare")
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
    unlisted, stale = pending.report(results(rows), listed, KEY + ":", "compare", args.pending)
    misses = [row for row in rows if not row.holds]
    print(f"compare: {len(rows)} comparisons, {len(misses)} misses, {len(misses) - len(unlisted)} of them listed")
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
