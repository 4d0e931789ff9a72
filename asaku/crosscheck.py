"""One-time checks of the benches: the held-reset gains of smallsig against a transient after a real
reset, and cmsweep against a run at half its ramp rate."""

import argparse
import cmath
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy

from . import benches, spice, text

CORNERS = ("tt", "ss_cold", "ff_hot")
FREQUENCY = 10e3
MODES = {"dm": {"amp_dm": "1m", "amp_cm": "0"}, "cm": {"amp_dm": "0", "amp_cm": "10m"}}
COLUMNS = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]
DATA = "sine.dat"
HELD_FIGURES = ["adm_db", "adm_phase_deg", "acm_db", "acm_phase_deg"]
MAGNITUDE_DB = 0.5
# The phase limit is the angle of a 5.9% error at right angles, the same size as 0.5 dB of magnitude.
PHASE_DEG = 3.4
# an input phasor below this is taken as no input at all
LEAST_INPUT_V = 1e-6
RAMPS = ("200u", "400u")
RAMP_FIGURES = ["ipair_dev_pct", "ipair_lo_ua", "ipair_hi_ua"]
# 0.2% is taken of the stated nominal pair current (ipair_nominal_ua, 24 uA): 0.048 uA for ipair_lo_ua and
# ipair_hi_ua, and 0.2 point for ipair_dev_pct, which is already a percentage of that nominal.
RAMP_PCT = 0.2


class CrosscheckError(spice.SpiceError):
    pass


# sine fit

def read_wave(path):
    """The columns of a sine.sp data file by name. Raises on a missing, short or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"{path}: no data file (the sine run wrote none)")
    lines = text.read(path, "sine data", CrosscheckError).splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise CrosscheckError(f"{path}: the first line is not the column names {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise CrosscheckError(f"{path}, line {number}: not {len(COLUMNS)} numbers")
        rows.append(values)
    if len(rows) < 3:
        raise CrosscheckError(f"{path}: {len(rows)} data lines, too few to fit")
    data = numpy.array(rows)
    time = data[:, 0]
    steps = numpy.diff(time)
    if steps.min() <= 0:
        raise CrosscheckError(f"{path}, line {int(numpy.argmin(steps)) + 3}: time does not rise")

    # The grid comes from linearize, so any uneven step means lost or repeated lines.
    if steps.max() - steps.min() > 0.01 * steps.mean():
        raise CrosscheckError(f"{path}: the time step is uneven ({steps.min():.4g} to {steps.max():.4g} s)")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def whole_periods(time, frequency=FREQUENCY):
    """The number of periods that time spans. Raises unless it is a whole number within half a step."""
    span = (time[-1] - time[0]) * frequency
    periods = round(span)
    if periods < 1 or abs(span - periods) > 0.5 * (time[1] - time[0]) * frequency:
        raise CrosscheckError(f"the data span {span:.4f} periods of {frequency:g} Hz, not a whole number")
    return periods


def phasor(time, values, frequency=FREQUENCY):
    """Least-squares fit of a constant, a linear drift and a sine at frequency. Returns the complex
    amplitude P of the sine, so that the sine is Re(P exp(j w t))."""
    time = numpy.asarray(time, dtype=float)
    omega = 2 * math.pi * frequency
    drift = (time - time.mean()) * frequency
    basis = numpy.column_stack([numpy.ones_like(time), drift, numpy.cos(omega * time), numpy.sin(omega * time)])
    solution, *_ = numpy.linalg.lstsq(basis, numpy.asarray(values, dtype=float), rcond=None)
    return complex(solution[2], -solution[3])


def gain(wave, mode, frequency=FREQUENCY):
    """Adm = (outp - outn)/(inp - inn) for mode dm, Acm = outp/vcm for mode cm, complex, at frequency."""
    time = wave["time"]
    whole_periods(time, frequency)
    inp, inn, outp, outn = (phasor(time, wave[name], frequency) for name in COLUMNS[1:])
    source, output = (inp - inn, outp - outn) if mode == "dm" else ((inp + inn) / 2, outp)
    if abs(source) < LEAST_INPUT_V:
        kind = "differential" if mode == "dm" else "common-mode"
        raise CrosscheckError(f"no {kind} input at {frequency:g} Hz ({abs(source):.3g} V)")
    return output / source


def sine_figures(wave, mode, frequency=FREQUENCY):
    """The fitted gain in smallsig's terms: adm_db and adm_phase_deg, or acm_db and acm_phase_deg."""
    value = gain(wave, mode, frequency)
    if value == 0:
        raise CrosscheckError(f"no output at {frequency:g} Hz")
    name = "adm" if mode == "dm" else "acm"
    return {f"{name}_db": 20 * math.log10(abs(value)), f"{name}_phase_deg": math.degrees(cmath.phase(value))}


# comparison

@dataclass(frozen=True)
class Row:
    corner: str
    figure: str
    reference: float | None
    value: float | None
    difference: float | None
    limit: float
    error: str = ""

    @property
    def holds(self):
        return not self.error and abs(self.difference) <= self.limit


def compare(corner, figure, reference, value, limit, phase=False):
    """One row. reference and value are figure dicts, or the error that their run raised."""
    numbers, errors = [], []
    for found in (reference, value):
        if isinstance(found, Exception):
            numbers.append(None)
            errors.append(str(found) or type(found).__name__)
        elif figure not in found:
            numbers.append(None)
            errors.append(f"no figure {figure}")
        else:
            numbers.append(found[figure])
    if errors:
        return Row(corner, figure, *numbers, None, limit, "; ".join(errors))
    difference = numbers[1] - numbers[0]
    if phase:
        difference = (difference + 180) % 360 - 180
    return Row(corner, figure, *numbers, difference, limit)


def transient_rows(corner, held, differential, common_mode):
    """smallsig's figures against the fitted gains of the differential and the common-mode sine run."""
    rows = []
    for figure in HELD_FIGURES:
        fitted = differential if figure.startswith("adm") else common_mode
        phase = figure.endswith("_deg")
        rows.append(compare(corner, figure, held, fitted, PHASE_DEG if phase else MAGNITUDE_DB, phase))
    return rows


def ramp_rows(corner, default, half_rate, nominal_ua):
    """cmsweep at its default ramp against the run at half the rate."""
    rows = []
    for figure in RAMP_FIGURES:
        limit = RAMP_PCT if figure.endswith("_pct") else nominal_ua * RAMP_PCT / 100
        rows.append(compare(corner, figure, default, half_rate, limit))
    return rows


# runs

def run_sine(corner, netlist, point, folder, mode):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # A run that fails before wrdata must not leave an earlier run's file to be read.
    (folder / DATA).unlink(missing_ok=True)
    benches.run("sine", corner, netlist, point, folder, {"freq": f"{FREQUENCY:g}"} | MODES[mode])
    wave = read_wave(folder / DATA)
    try:
        return sine_figures(wave, mode)
    except CrosscheckError as error:
        raise CrosscheckError(f"{folder / DATA}: {error}") from None


def run_smallsig(corner, netlist, point, folder):
    return benches.run("smallsig", corner, netlist, point, folder, expect=HELD_FIGURES)


def run_cmsweep(corner, netlist, point, folder, t_cm):
    return benches.run("cmsweep", corner, netlist, point, folder, {"t_cm": t_cm}, expect=RAMP_FIGURES)


def run_each(runs, jobs):
    """Calls every run, at most jobs at a time, in the order given.
    Returns {key: its figures, or the error that it raised}."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(function) for key, function in runs.items()}
    found = {}
    for key, future in futures.items():
        error = future.exception()
        if error is not None and not isinstance(error, spice.SpiceError):
            raise error
        found[key] = error if error is not None else future.result()
    return found


def run_all(corners, netlist, point, out, jobs=2, ramp=True):
    """The transient check and, with ramp, the half-rate check at every corner. Returns both lists of rows."""
    out = Path(out)
    nominal = benches.nominal_ua(point)
    runs = {}

    # the slow cmsweep runs take longest, so they start first
    if ramp:
        for t_cm in reversed(RAMPS):
            for corner in corners:
                runs[(f"cmsweep_{t_cm}", corner.name)] = partial(run_cmsweep, corner, netlist, point,
                                                                 out / "ramp" / corner.name / f"t_cm_{t_cm}", t_cm)
    for corner in corners:
        folder = out / "transient" / corner.name
        runs[("smallsig", corner.name)] = partial(run_smallsig, corner, netlist, point, folder / "smallsig")
        for mode in MODES:
            runs[(f"sine_{mode}", corner.name)] = partial(run_sine, corner, netlist, point,
                                                          folder / f"sine_{mode}", mode)

    found = run_each(runs, jobs)
    transient = [row for corner in corners for row in
                 transient_rows(corner.name, found[("smallsig", corner.name)], found[("sine_dm", corner.name)],
                                found[("sine_cm", corner.name)])]
    half_rate = [row for corner in corners if ramp for row in
                 ramp_rows(corner.name, found[(f"cmsweep_{RAMPS[0]}", corner.name)],
                           found[(f"cmsweep_{RAMPS[1]}", corner.name)], nominal)]
    return transient, half_rate


# report

UNITS = {"_db": "dB", "_deg": "deg", "_pct": "point", "_ua": "uA"}


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}f}"


def table(rows, reference, value):
    lines = [f"| corner | figure | {reference} | {value} | difference | limit | result |",
             "|---|---|---|---|---|---|---|"]
    errors = {}
    for row in rows:
        unit = next(unit for suffix, unit in UNITS.items() if row.figure.endswith(suffix))
        result = "holds" if row.holds else ("error" if row.error else "miss")
        difference = "" if row.difference is None else f"{row.difference:+.4f}"
        lines.append(f"| {row.corner} | {row.figure} | {number(row.reference)} | {number(row.value)} | "
                     f"{difference} | {row.limit:.3g} {unit} | {result} |")
        if row.error:
            errors.setdefault(f"{row.corner}: {row.error}", None)
    return "\n".join(lines + [""] + list(errors)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m asaku.crosscheck",
                                     description="held reset against a transient, cmsweep at half its ramp rate")
    parser.add_argument("--netlist", default="build/spice/fgamp.spice")
    parser.add_argument("--point", default=f"build/spice/{benches.POINT}")
    parser.add_argument("--out", default="build/crosscheck")
    parser.add_argument("--jobs", type=spice.jobs, default=2)
    args = parser.parse_args(argv)
    try:
        corners = [spice.corner(name) for name in CORNERS]
        for path in (args.netlist, args.point):
            if not Path(path).is_file():
                raise CrosscheckError(f"{path}: no such file (make build writes it)")
        transient, ramp = run_all(corners, args.netlist, args.point, args.out, args.jobs)
    except spice.SpiceError as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 2

    print(f"Held reset (smallsig) against a {FREQUENCY / 1e3:g} kHz sine after a real reset "
          f"(runs {args.out}/transient/CORNER)\n")
    print(table(transient, "held reset", "transient"))
    print(f"cmsweep with t_cm {RAMPS[0]} against {RAMPS[1]}, half the ramp rate (runs {args.out}/ramp/CORNER)\n")
    print(table(ramp, f"t_cm {RAMPS[0]}", f"t_cm {RAMPS[1]}"), end="")
    rows = transient + ramp
    failed = [row for row in rows if not row.holds]
    print(f"\n{len(rows) - len(failed)} of {len(rows)} comparisons hold")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
