"""Hand mismatch figures of fgamp from the kit's Pelgrom constants, held against 30 fixed-seed samples
of the start-up bench at tt."""

import math
import os
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from . import block, devices, equations, offset, pending, spice
from . import design as design_module
from .text import read as read_text

SAMPLES = 30
CORNER = "tt"
LIMIT = 0.30
KEY = "asaku:mismatch"
KIT = Path("sky130A") / "libs.tech" / "combined" / "continuous"
GLOBAL = "models_global.spice"
FET = "models_fet.spice"
RESISTORS = "models_resistors.spice"
PREFIX = "sky130_fd_pr__"
CONSTANT = re.compile(r"^\+?\s*sw_mm_(?:vth0_)?sky130_fd_pr__(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*(?:;.*)?$")
# gm/ID is read from a characterised device of the same type, at the density that gives the same
# inversion level (I L / W), for devices the tables do not hold
NEAREST = {"MA1": "M3", "MA3": equations.MIRROR_REFERENCE, "MIBD": "M3"}
VDS = {"quad": 0.77, "mirror": 0.3}


class MismatchError(spice.SpiceError):
    pass


# kit constants

@dataclass(frozen=True)
class Kit:
    folder: Path
    constants: dict


def kit_folder(pdk_root=None):
    folder = Path(pdk_root or os.environ.get("PDK_ROOT", "")) / KIT
    if not folder.is_dir():
        raise MismatchError(f"no sky130A model folder {folder} (PDK_ROOT)")
    return folder


def constants(folder):
    """{model: constant} of the kit: V um for the transistors' VT, fraction um for the resistors."""
    found = {}
    path = Path(folder) / GLOBAL
    for line in read_text(path, "kit model file", MismatchError).splitlines():
        match = CONSTANT.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def applied(kit, model):
    """The constant of one model, after checking that the kit scales it by 1/sqrt(W L) of the instance."""
    if model not in kit.constants:
        raise MismatchError(f"{kit.folder / GLOBAL}: no mismatch constant for {model}")
    resistor = model.startswith("res_")
    path = kit.folder / (RESISTORS if resistor else FET)
    name = f"sw_mm_{'' if resistor else 'vth0_'}{PREFIX}{model}"
    form = f"{name}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt("
    text = read_text(path, "kit model file", MismatchError).replace(" ", "")
    if form not in text:
        raise MismatchError(f"{path}: {name} is not applied as {form}W L), so the hand figure would not be the kit's")
    return kit.constants[model]


def vt_sigma(constant, device):
    """Sigma of a device's VT in V, its fingers drawn one by one."""
    return constant / math.sqrt(device.w * device.l * device.fingers)


def difference(*sigmas):
    return math.sqrt(sum(sigma ** 2 for sigma in sigmas))


# hand figures

@dataclass(frozen=True)
class Hand:
    offset_mv: float
    ratio_pct: float
    ib_chain_pct: float
    ibias_mirror_pct: float
    pair_ua: float
    supply_ua: float
    pair_reset_ua: float
    supply_reset_ua: float
    terms: dict


def gm_id(table, corner, point, name, density, vds):
    stand = point[NEAREST.get(name, name)]
    density = density * point[name].l / stand.l
    least, _ = table.density_range(corner, stand.type, stand.w, stand.l)

    # A's pair runs at the foot of the table, where gm/ID is flat
    return table.mos(corner, stand.type, stand.l, max(density, least), vds, w=stand.w).gm_id


def input_offset(point, table, corner, kit):
    """A's input offset in V: its pfet pair, and its nfet mirror referred to the input by gm3/gm1."""
    ma1, ma3 = point["MA1"], point["MA3"]
    tail = point.ibias_ua * point["MB5"].fingers / point["MB1"].fingers * point["MA5"].fingers / point["MBP"].fingers
    side = tail / 2
    gm1 = gm_id(table, corner, point, "MA1", side / (ma1.w * ma1.fingers), VDS["mirror"])
    gm3 = gm_id(table, corner, point, "MA3", side / (ma3.w * ma3.fingers), VDS["mirror"])
    pfet = applied(kit, ma1.type)
    nfet = applied(kit, ma3.type)
    pair = difference(vt_sigma(pfet, ma1), vt_sigma(pfet, point["MA2"]))
    mirror = difference(vt_sigma(nfet, ma3), vt_sigma(nfet, point["MA4"])) * gm3 / gm1
    return difference(pair, mirror)


def ratio(point, table, corner, kit):
    """Pair current over N times the replica current: the replica fingers' mean VT against the pair's."""
    m1, m2, m1r, m2r = (point[name] for name in ("M1", "M2", "M1r", "M2r"))
    constant = applied(kit, m1.type)
    replica = difference(vt_sigma(constant, m1r), vt_sigma(constant, m2r)) / 2
    pair = difference(vt_sigma(constant, m1), vt_sigma(constant, m2)) / 2
    density = point.ipair_nominal_ua / 2 / (m1.w * m1.fingers)
    return gm_id(table, corner, point, "M1", density, VDS["quad"]) * difference(replica, pair)


def reference_ua(point):
    """The IB reference current, IB over the MIB to MIBD finger ratio."""
    return point.ib_ua * point["MIBD"].fingers / point["MIB"].fingers


def ib_chain(point, table, corner, kit):
    """IB over its reference current times the finger ratio: MIB against MIBD."""
    mibd, mib = point["MIBD"], point["MIB"]
    constant = applied(kit, mibd.type)
    density = reference_ua(point) / (mibd.w * mibd.fingers)
    return gm_id(table, corner, point, "MIBD", density, VDS["mirror"]) * difference(vt_sigma(constant, mibd),
                                                                                   vt_sigma(constant, mib))


def branch_error(point, table, corner, kit, output):
    """A branch of the ibias mirror over its share of ibias: output against MB1. The cascodes add
    nothing first-order."""
    mb1 = point["MB1"]
    constant = applied(kit, mb1.type)
    density = point.ibias_ua / (mb1.w * mb1.fingers)
    return gm_id(table, corner, point, "MB1", density, VDS["mirror"]) * difference(vt_sigma(constant, mb1),
                                                                                 vt_sigma(constant, point[output]))


def ibias_mirror(point, table, corner, kit):
    """The IB reference branch, MB7 against MB1."""
    return branch_error(point, table, corner, kit, "MB7")


def currents(point, errors, offset_mv, resistance):
    """Sigma of the pair and supply currents in uA from independent errors. An error of IB reaches the
    pair N times; the VREF sink's error moves only its own branch; A's offset acts through
    offset.hand_slope."""
    n, ib, reference = point.ratio, point.ib_ua, reference_ua(point)
    by_offset = {figure: abs(offset.hand_slope(n, resistance, figure)) * offset_mv for figure in ("pair", "supply")}
    pair = {"ibias mirror": n * ib * errors["ibias_mirror"],
            "IB chain": n * ib * errors["ib_chain"],
            "replica ratio": point.ipair_nominal_ua * errors["ratio"],
            "A offset": by_offset["pair"],
            "VREF sink": 0.0}
    supply = {"ibias mirror": ((n + 1) * ib + reference) * errors["ibias_mirror"],
              "IB chain": (n + 1) * ib * errors["ib_chain"],
              "replica ratio": point.ipair_nominal_ua * errors["ratio"],
              "A offset": by_offset["supply"],
              "VREF sink": point.vref_ua * errors["vref_sink"]}
    return pair, supply


def hand(point, table, corner, kit):
    name = corner.name
    errors = {"ratio": ratio(point, table, name, kit), "ib_chain": ib_chain(point, table, name, kit),
              "ibias_mirror": ibias_mirror(point, table, name, kit),
              "vref_sink": branch_error(point, table, name, kit, "MB2")}
    vos_mv = input_offset(point, table, name, kit) * 1e3
    ohms = offset.resistances(point, table, corner)
    release, reset = ohms["release"], ohms["reset"]
    pair, supply = currents(point, errors, vos_mv, release)
    pair_reset, supply_reset = currents(point, errors, vos_mv, reset)
    total = lambda terms: difference(*terms.values())
    return Hand(vos_mv, errors["ratio"] * 100, errors["ib_chain"] * 100, errors["ibias_mirror"] * 100,
                total(pair), total(supply), total(pair_reset), total(supply_reset),
                {"pair": pair, "supply": supply, "pair_reset": pair_reset, "supply_reset": supply_reset,
                 "release_ohm": release, "reset_ohm": reset})


# samples

FIGURES = ["ipair_ua", "ipair_reset_ua", "idd_ua", "idd_reset_ua", "vx_offset_mv", "loads_ua", "replica_ua",
           "ib_reference_ua", "vref_ua"]


def run_samples(point, corner, out, samples=SAMPLES, jobs=2):
    """The start-up bench with its supply branches over seeds 1 to samples. Raises on a failed run or on
    two samples that print the same witness, which means one draw was repeated or mismatch was off."""
    out = Path(out)

    def sample(seed):
        folder = out / f"sample_{seed}"
        deck = block.startup_deck(point, corner, folder, seed=seed)
        return spice.run(deck, folder, expect=FIGURES)

    seeds = list(range(1, samples + 1))
    found = spice.each(sample, seeds, jobs, "mismatch sample", key=lambda seed: seed, error=MismatchError)
    witnesses(found)
    return found


def witnesses(found):
    seen = {}
    for seed, figures in found.items():
        value = figures["vx_offset_mv"]
        if value in seen:
            raise MismatchError(f"samples {seen[value]} and {seed} print the same witness "
                                f"vx_offset_mv = {value:g}, so mismatch was off or one draw was repeated")
        seen[value] = seed


def derived(point, figures, rx_ohm):
    """Per sample: the three current ratios that the hand figures predict, in percent."""
    i_rx = figures["vx_offset_mv"] * 1e-3 / rx_ohm * 1e6
    replica = figures["replica_ua"] - i_rx
    fingers = point["MIB"].fingers / point["MIBD"].fingers
    share = point.ibias_ua * point["MB7"].fingers / point["MB1"].fingers
    return {"ratio_pct": (figures["loads_ua"] / (point.ratio * replica) - 1) * 100,
            "ib_chain_pct": (figures["replica_ua"] / (fingers * figures["ib_reference_ua"]) - 1) * 100,
            "ibias_mirror_pct": (figures["ib_reference_ua"] / share - 1) * 100}


def measured(point, found, rx_ohm):
    """Sample sigma of each figure over the samples."""
    if len(found) < 2:
        raise MismatchError(f"{len(found)} sample, too few for a sigma")
    for seed, figures in found.items():
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise MismatchError(f"sample {seed}: no figure {', '.join(missing)}")
    rows = [dict(figures, **derived(point, figures, rx_ohm)) for figures in found.values()]
    sigma = lambda name: statistics.stdev(row[name] for row in rows)
    return {"offset_mv": sigma("vx_offset_mv"), "ratio_pct": sigma("ratio_pct"),
            "ib_chain_pct": sigma("ib_chain_pct"), "ibias_mirror_pct": sigma("ibias_mirror_pct"),
            "pair_ua": sigma("ipair_ua"), "supply_ua": sigma("idd_ua"),
            "pair_reset_ua": sigma("ipair_reset_ua"), "supply_reset_ua": sigma("idd_reset_ua")}


# comparison

ROWS = [("offset_mv", "A's input offset", "mV"),
        ("ratio_pct", "pair over N times replica", "%"),
        ("ib_chain_pct", "IB over its reference times the finger ratio", "%"),
        ("ibias_mirror_pct", "IB reference over its share of ibias", "%"),
        ("pair_ua", "pair current after release", "uA"),
        ("supply_ua", "supply current after release", "uA"),
        ("pair_reset_ua", "pair current at the end of reset", "uA"),
        ("supply_reset_ua", "supply current at the end of reset", "uA")]


def compare(hand_figures, measured_figures, limit=LIMIT):
    """{figure: (hand, measured, holds)}: the hand sigma within limit of the measured one."""
    rows = {}
    for name, _, _ in ROWS:
        predicted, found = getattr(hand_figures, name), measured_figures[name]
        if not (math.isfinite(predicted) and math.isfinite(found)) or found <= 0:
            raise MismatchError(f"{name}: no usable sigma (hand {predicted}, measured {found})")
        rows[name] = (predicted, found, abs(predicted / found - 1) <= limit)
    return rows


def table(rows):
    lines = ["| figure | sigma by hand | sigma of the samples | hand / samples | result |", "|---|---|---|---|---|"]
    for name, what, unit in ROWS:
        predicted, found, holds = rows[name]
        lines.append(f"| {what} | {predicted:.3g} {unit} | {found:.3g} {unit} | {predicted / found:.2f} | "
                     f"{'holds' if holds else 'miss'} |")
    return "\n".join(lines) + "\n"


def terms_table(terms):
    lines = ["| source | pair after release uA | supply after release uA | pair in reset uA | supply in reset uA |",
             "|---|---|---|---|---|"]
    for source in terms["pair"]:
        values = [terms[key][source] for key in ("pair", "supply", "pair_reset", "supply_reset")]
        lines.append(f"| {source} | " + " | ".join(f"{value:.2f}" for value in values) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = pending.runner("python3 -m asaku.mismatch", "hand mismatch figures against 30 samples of the start-up bench",
                            "build/mismatch")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    try:
        point = design_module.load(args.design)
        corner = spice.corner(CORNER)
        folder = kit_folder()
        kit = Kit(folder, constants(folder))
        figures = hand(point, devices.load(), corner, kit)
        found = run_samples(point, corner, args.out, args.samples, args.jobs)
        rows = compare(figures, measured(point, found, figures.terms["release_ohm"]))
        listed = pending.keys(args.pending)
    except (design_module.DesignError, devices.TableError, equations.EquationError, spice.SpiceError,
            pending.PendingError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2

    print(f"Hand mismatch figures against {args.samples} samples of the start-up bench at {CORNER} "
          f"(runs {args.out}/sample_SEED)\n")
    print(table(rows))
    print("Hand sigma by source\n")
    print(terms_table(figures.terms))
    results = {f"{KEY}:{name}": holds for name, (_, _, holds) in rows.items()}
    unlisted, stale = pending.report(results, listed, KEY + ":", "mismatch", args.pending)
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    raise SystemExit(main())
