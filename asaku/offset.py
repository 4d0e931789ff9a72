"""The pair and supply current against an input offset of the error amplifier A, in reset and after release."""

import math
import re
import sys
import time
from pathlib import Path

from . import benches, block, devices, equations, netlist, pending, spice
from . import design as design_module

CELL = "fgamp"
DEVICE = "MA1"
GATE = "vref"
OFFSET_NET = "vref_os"
VOLTS = (-1e-3, 1e-3)
CORNER = "tt"
KEY = "asaku:offset"
# measured slope against the hand slope, as a share of the hand slope
TOLERANCE = 0.30
# the plan's limit on the pair current's slope in each phase, nominal devices
LIMIT_UA_PER_MV = 0.15
# (phase, figure): the start-up bench's measure
FIGURES = {
    ("reset", "pair"): "ipair_reset_ua",
    ("reset", "supply"): "idd_reset_ua",
    ("release", "pair"): "ipair_ua",
    ("release", "supply"): "idd_ua",
}
INSTANCE = re.compile(rf"^x{DEVICE}_\d+$", re.IGNORECASE)


class OffsetError(spice.SpiceError):
    pass


# netlist copy

def subcircuit_span(lines, name):
    """(first, last) line index of one .subckt, header and .ends included."""
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise OffsetError(f"{len(starts)} .subckt {name} in the netlist, not one")
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].lower().split()
        if words and words[0] == ".subckt":
            break
        if words and words[0] == ".ends":
            return starts[0], index
    raise OffsetError(f".subckt {name} has no .ends of its own")


def offset_netlist(text, volts, point):
    """The netlist with every finger of MA1 gated from a new net that a source holds volts above vref,
    so that the loop settles x at vref + volts."""
    if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
        raise OffsetError(f"offset {volts!r} is not a number of volts")
    design_module.require(point, [DEVICE], "the offset bench")
    fingers = point[DEVICE].fingers

    lines = text.splitlines()
    first, last = subcircuit_span(lines, CELL)
    inside = range(first + 1, last)
    if any(OFFSET_NET in line.lower().split() for line in (lines[index] for index in inside)):
        raise OffsetError(f"{CELL} already has a net {OFFSET_NET}")

    edited = []
    for index in inside:
        words = lines[index].split()
        if not words or not INSTANCE.match(words[0]):
            continue
        if len(words) < 3 or words[2].lower() != GATE:
            raise OffsetError(f"line {index + 1}: {words[0]} has its gate on "
                              f"{words[2] if len(words) > 2 else 'nothing'}, not {GATE}")
        words[2] = OFFSET_NET
        lines[index] = " ".join(words)
        edited.append(index)
    if not edited:
        raise OffsetError(f"no {DEVICE} in {CELL}")
    if len(edited) != fingers:
        raise OffsetError(f"{len(edited)} {DEVICE} lines in {CELL}, and {point.path} gives it {fingers} fingers")

    source = ["* offset of A: x settles at vref + Vos", f"Vos {OFFSET_NET} {GATE} {volts:.12g}"]
    lines[edited[-1] + 1:edited[-1] + 1] = source
    return "\n".join(lines) + "\n"


# runs

def run_name(volts):
    return f"vos_{'plus' if volts > 0 else 'minus'}_{abs(volts) * 1e3:g}mv"


def run_offset(point, corner, folder, volts):
    """The start-up bench on an offset copy of the netlist, in its own folder; its four currents."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}_offset.spice"
    path.write_text(offset_netlist(netlist.render(point, CELL), volts, point))
    point_path = folder / benches.POINT
    netlist.write_point(point, point_path)
    deck = benches.render("startup", corner, path, point_path, {"vcm_reset": block.VCM_RESET, "cload": block.CLOAD})
    found = spice.run(deck, folder, expect=list(FIGURES.values()))
    return {name: found[name] for name in FIGURES.values()}


def measure(point, corner, out, jobs=2, volts=VOLTS):
    """{volts: currents} at each offset, one folder per run under out."""
    out = Path(out)
    found = spice.each(lambda each: run_offset(point, corner, out / run_name(each), each), volts, jobs,
                       "offset runs", key=run_name, error=OffsetError)
    return {each: found[run_name(each)] for each in volts}


# slopes

def slope(low, high, name, span_mv):
    """(high - low) / span of one figure, in uA per mV."""
    values = []
    for figures in (low, high):
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OffsetError(f"no figure {name} to take a slope of")
        values.append(value)
    if not span_mv > 0:
        raise OffsetError(f"offsets {span_mv} mV apart give no slope")
    return (values[1] - values[0]) / span_mv


def slopes(runs):
    """Measured slope of each (phase, figure), from the lowest and highest offset."""
    if len(runs) < 2:
        raise OffsetError(f"{len(runs)} offset runs, and a slope needs two")
    low, high = min(runs), max(runs)
    span_mv = (high - low) * 1e3
    return {key: slope(runs[low], runs[high], name, span_mv) for key, name in FIGURES.items()}


# hand figures

def hand_slope(ratio, ohm, figure):
    """The offset drives Vos/R out of x through RX into the VREF diode, which sets no other current, so
    the replicas lose Vos/R and the pair N times that. The supply also loses the diode's share.
    In uA per mV."""
    if not ohm > 0:
        raise OffsetError(f"R of {ohm} Ohm")
    sunk = {"pair": ratio, "supply": ratio + 1}[figure]
    return -sunk / ohm * 1e3


def resistances(point, table, corner):
    """R from x to vref in each phase, in Ohm: RX in both, since nothing at x changes with rstg."""
    design_module.require(point, ["RX"], "the offset hand figures")
    rx = equations.resistance(table, corner, point["RX"].l)
    return {"reset": rx, "release": rx}


def hand_slopes(point, table, corner):
    ohms = resistances(point, table, corner)
    return {(phase, figure): hand_slope(point.ratio, ohms[phase], figure) for phase, figure in FIGURES}


# comparison

def holds(measured, hand, tolerance=TOLERANCE):
    if not hand or not math.isfinite(hand) or not math.isfinite(measured):
        raise OffsetError(f"cannot compare {measured} with a hand figure of {hand}")
    same_sign = (measured > 0) == (hand > 0) and measured != 0
    return same_sign and abs(measured - hand) <= tolerance * abs(hand)


def compare(measured, hand, tolerance=TOLERANCE):
    """{(phase, figure): (measured, hand, ratio, holds)}; a figure missing on either side is an error."""
    missing = sorted(set(hand) ^ set(measured))
    if missing:
        raise OffsetError(f"no measured or no hand slope for {', '.join(' '.join(key) for key in missing)}")
    return {key: (measured[key], hand[key], measured[key] / hand[key], holds(measured[key], hand[key], tolerance))
            for key in hand}


def report(compared):
    rows = [[phase, figure, f"{value:+.3f}", f"{hand:+.3f}", f"{ratio:.2f}", "holds" if good else "miss"]
            for (phase, figure), (value, hand, ratio, good) in compared.items()]
    return block.table(["phase", "figure", "measured uA/mV", "hand uA/mV", "ratio", "holds or miss"], rows)


def main(argv=None):
    parser = pending.runner("python3 -m asaku.offset", "pair and supply current against an offset of A",
                            "build/offset")
    parser.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        point = design_module.load(args.design)
        corner = spice.corner(args.corner)
        table = devices.load()
        hand = hand_slopes(point, table, corner)
        ohms = resistances(point, table, corner)
        runs = measure(point, corner, args.out, args.jobs)
        compared = compare(slopes(runs), hand)
        listed = pending.keys(args.pending)
    except (design_module.DesignError, devices.TableError, spice.SpiceError, pending.PendingError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 2
    print(f"Offset of A at {', '.join(f'{volts * 1e3:+g}' for volts in VOLTS)} mV, {corner.name}, "
          f"{time.monotonic() - started:.0f} s (runs {', '.join(f'{args.out}/{run_name(volts)}' for volts in VOLTS)})")
    print(f"R from x to vref: RX, {ohms['release'] / 1e3:.2f} kOhm in both phases; N = {point.ratio}\n")
    print(report(compared), end="")
    results = {f"{KEY}:{phase}_{figure}": entry[3] for (phase, figure), entry in compared.items()}
    unlisted, stale = pending.report(results, listed, KEY + ":", "offset", args.pending)
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    raise SystemExit(main())
