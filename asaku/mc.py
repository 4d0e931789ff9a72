"""fgamp's mismatch rows over more samples than sign-off runs: the same decks at tt, a table of every
sample and a histogram of each row's figure."""

import argparse
import csv
import math
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import benches, mismatch, spice
from .text import read as read_text

CONFIG = Path("signoff/fgamp.toml")
SAMPLES = 200
CORNER = "tt"
STATISTICS = (None, "3sigma", "sigma")
# a sample whose pair current at the end of reset is under this share of nominal has locked up
LOCKED = 0.2


class McError(spice.SpiceError):
    pass


# rows

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    statistic: str | None
    params: dict = field(default_factory=dict)
    stretch: bool = False


def load(path):
    try:
        return tomllib.loads(read_text(path, "signoff configuration", McError))
    except tomllib.TOMLDecodeError as error:
        raise McError(f"{path}: {error}") from None


def read_rows(config=CONFIG):
    """Every [[spec]] with samples, of the configuration and the file it includes."""
    config = Path(config)
    tables = {config: load(config)}
    if "include" in tables[config]:
        included = Path(tables[config]["include"])
        tables[included] = load(included)
    rows = [row(path, entry) for path, data in tables.items() for entry in data.get("spec", []) if "samples" in entry]
    if not rows:
        raise McError(f"{config}: no [[spec]] with samples")
    return rows


def row(path, entry):
    name = entry.get("name", "?")
    bench, _, figure = str(entry.get("figure", "")).partition(".")
    if not bench or not figure:
        raise McError(f"{path}: row {name} has no figure BENCH.NAME")
    low, high = entry.get("min"), entry.get("max")
    if low is None and high is None:
        raise McError(f"{path}: row {name} has neither min nor max")
    statistic = entry.get("statistic")
    if statistic not in STATISTICS:
        raise McError(f"{path}: row {name} has statistic {statistic!r}, which this run does not compute")
    params = entry.get("at", {})
    if any(isinstance(value, list) for value in params.values()):
        raise McError(f"{path}: row {name} sweeps {params}, and this run takes one value of each")
    return Row(name, bench, figure, low, high, statistic, dict(params), bool(entry.get("stretch", False)))


# verdicts

@dataclass(frozen=True)
class Verdict:
    row: Row
    value: float | None
    mean: float | None
    sigma: float | None
    worst_seed: int | None
    worst: float | None
    voids: list
    holds: bool


def worst_sample(row, values):
    """(seed, value) of the sample farthest toward the limit that binds: the largest under a max, the least
    over a min, and under both the one farther past its limit."""
    def past(value):
        return max(value - row.high if row.high is not None else -math.inf,
                   row.low - value if row.low is not None else -math.inf)
    return max(values.items(), key=lambda item: (past(item[1]), -item[0]))


def within(row, value):
    return (row.low is None or value >= row.low) and (row.high is None or value <= row.high)


def evaluate(row, samples):
    """samples maps each seed to its figure, or to None where the run was void or printed no figure."""
    if not samples:
        raise McError(f"{row.name}: no samples")
    voids = sorted(seed for seed, value in samples.items() if value is None)
    values = {seed: value for seed, value in samples.items() if value is not None}
    if len(values) < 2:
        return Verdict(row, None, None, None, None, None, voids, False)
    mean = statistics.fmean(values.values())
    sigma = statistics.stdev(values.values())
    seed, worst = worst_sample(row, values)
    if row.statistic is None:
        value = worst
        holds = all(within(row, each) for each in values.values())
    elif row.statistic == "sigma":
        value = sigma
        holds = within(row, sigma)
    else:
        value = mean + 3 * sigma if row.high is not None else mean - 3 * sigma
        holds = within(row, mean - 3 * sigma) and within(row, mean + 3 * sigma)
    return Verdict(row, value, mean, sigma, seed, worst, voids, holds and not voids)


# runs

def run_bench(bench, corner, netlist, point, folder, params, seed):
    """The figures of one sample, or the error that voided it."""
    try:
        return benches.run(bench, corner, netlist, point, folder, params, seed=seed)
    except spice.SpiceError as error:
        return error


def run_all(rows, corner, netlist, point, out, samples, jobs):
    """{bench: {seed: figures or error}} for every bench that a row names."""
    out = Path(out)
    params = {}
    for each in rows:
        params.setdefault(each.bench, {}).update(each.params)
    if "startup" not in params:
        params["startup"] = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(bench, seed): pool.submit(run_bench, bench, corner, netlist, point,
                                              out / bench / f"sample_{seed}", values, seed)
                   for bench, values in params.items() for seed in range(1, samples + 1)}
    found = {}
    for (bench, seed), future in futures.items():
        found.setdefault(bench, {})[seed] = future.result()
    mismatch.witnesses({seed: figures for seed, figures in found["startup"].items()
                        if not isinstance(figures, Exception)})
    return found


def figure_of(found, bench, name):
    return {seed: (None if isinstance(figures, Exception) else figures.get(name))
            for seed, figures in found[bench].items()}


def lockups(found, nominal_ua):
    reset = figure_of(found, "startup", "ipair_reset_ua")
    return sorted(seed for seed, value in reset.items() if value is not None and value < LOCKED * nominal_ua)


# report

def write_samples(path, rows, found):
    names = sorted({(each.bench, each.figure) for each in rows} | {("startup", "ipair_reset_ua")})
    seeds = sorted({seed for runs in found.values() for seed in runs})
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write("# generated by python3 -m asaku.mc; an empty cell is a void run\n")
        writer = csv.writer(stream)
        writer.writerow(["seed"] + [f"{bench}.{name}" for bench, name in names])
        for seed in seeds:
            cells = [figure_of(found, bench, name).get(seed) for bench, name in names]
            writer.writerow([seed] + ["" if cell is None else f"{cell:.6g}" for cell in cells])


def plot(path, verdict, samples):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    values = [value for value in samples.values() if value is not None]
    figure, axes = pyplot.subplots(figsize=(6, 3.5))
    axes.hist(values, bins=min(40, max(5, len(values) // 5)), color="0.6", edgecolor="0.2")
    for limit in (verdict.row.low, verdict.row.high):
        if limit is not None:
            axes.axvline(limit, color="red", linestyle="--", label=f"limit {limit:g}")
    axes.set_xlabel(f"{verdict.row.bench}.{verdict.row.figure}")
    axes.set_ylabel("samples")
    axes.set_title(f"{verdict.row.name}: {len(values)} samples, {len(samples) - len(values)} void")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def table(verdicts):
    lines = ["| row | statistic | figure | limit | mean | sigma | worst sample | void | result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for verdict in verdicts:
        row_ = verdict.row
        limit = " and ".join(text for text in (f"at least {row_.low:g}" if row_.low is not None else "",
                                               f"at most {row_.high:g}" if row_.high is not None else "") if text)
        worst = "" if verdict.worst_seed is None else f"{number(verdict.worst)} (seed {verdict.worst_seed})"
        result = "holds" if verdict.holds else ("not measured" if verdict.value is None else "missed")
        if row_.stretch:
            result += " (stretch)"
        lines.append(f"| {row_.name} | {row_.statistic or 'every sample'} | {number(verdict.value)} | {limit} | "
                     f"{number(verdict.mean)} | {number(verdict.sigma)} | {worst} | {len(verdict.voids)} | {result} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m asaku.mc", description="fgamp's mismatch rows over more samples")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--netlist", default="build/spice/fgamp.spice")
    parser.add_argument("--point", default=f"build/spice/{benches.POINT}")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corner", default=CORNER, help="the rows bind at tt; other corners show lock-ups")
    parser.add_argument("--jobs", type=spice.jobs, default=2)
    parser.add_argument("--out", default="build/mc")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if args.samples < 2:
            raise McError(f"{args.samples} samples, too few for a sigma")
        for path in (args.netlist, args.point):
            if not Path(path).is_file():
                raise McError(f"{path}: no such file (make build writes it)")
        rows = read_rows(args.config)
        corner = spice.corner(args.corner)
        nominal = benches.nominal_ua(args.point)
        found = run_all(rows, corner, args.netlist, args.point, out, args.samples, args.jobs)
    except spice.SpiceError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 2

    verdicts = []
    for each in rows:
        samples = figure_of(found, each.bench, each.figure)
        verdict = evaluate(each, samples)
        verdicts.append(verdict)
        plot(out / f"{each.name}.png", verdict, samples)
    write_samples(out / "samples.csv", rows, found)
    locked = lockups(found, nominal)
    print(f"Mismatch rows over {args.samples} samples at {corner.name} (runs {out}/BENCH/sample_SEED, "
          f"table {out}/samples.csv, histograms {out}/ROW.png)\n")
    print(table(verdicts))
    print(f"{len(locked)} of {args.samples} samples lock up in reset (pair current under {LOCKED:.0%} of "
          f"{nominal:g} uA at its end)" + (f": seeds {', '.join(map(str, locked))}" if locked else ""))
    failed = [verdict for verdict in verdicts if not verdict.holds and not verdict.row.stretch]
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
