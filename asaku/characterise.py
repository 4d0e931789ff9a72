"""Device characterisation at the specification's corners, written to the tables that asaku.devices reads."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from . import devices, spice

TEMPLATES = Path(__file__).parent / "templates"
TEMPLATE = "devices.spice.j2"
PREFIX = "sky130_fd_pr__"

# MOS grid: unit finger widths in um
MOS_WIDTHS = {"nfet_01v8_lvt": 2.5, "pfet_01v8_lvt": 4.0}
LENGTHS = [0.35, 0.5, 0.7, 1.0]
DRAINS = [0.3, 0.4, 0.5, 0.7, 1.1]
DENSITY_RANGE = (0.05, 20.0)
DENSITY_STEPS = 11
# the nfet VGS and pfet VSG at which the first density's search starts
START = 0.25
ITERATIONS = 8
# an operating point must hit its target density this closely, or the corner fails
CONVERGED = 1e-4

RESISTOR = "res_xhigh_po_0p35"
RESISTOR_LENGTHS = [10.0, 50.0]
RESISTOR_VOLTS = 0.1

SWITCH = "nfet_01v8"
SWITCH_SIZE = (0.42, 0.5)
SWITCH_VOLTS = 0.5
# diffusion that Magic extracts for the drawn reset switch
DRAWN = " ad=0.1386 as=0.1386 pd=1.5 ps=1.5"

FREQUENCY = 1e6

# comparison limits of --check
RELATIVE = 1e-3
ABSOLUTE = 1e-4


class CharacteriseError(RuntimeError):
    pass


def significant(value, digits=5):
    return float(f"{value:.{digits}g}")


def densities():
    low, high = DENSITY_RANGE
    ratio = (high / low) ** (1 / (DENSITY_STEPS - 1))
    return [significant(low * ratio ** step) for step in range(DENSITY_STEPS)]


def tag(model, l, vds):
    return f"{model[0]}{round(l * 1000)}_{round(vds * 10)}"


def step(index):
    return f"d{index:02d}"


def grid_entries():
    entries = []
    for model, w in MOS_WIDTHS.items():
        for l in LENGTHS:
            for vds in DRAINS:
                entries.append({
                    "tag": tag(model, l, vds), "model": PREFIX + model, "name": model, "kind": model[0],
                    "w": w, "l": l, "vds": vds, "area": f"{w * l:.6g}", "start": START,
                    "targets": {step(index): f"{w * density:.6g}e-6" for index, density in enumerate(densities())},
                })
    return entries


def resistor_entries():
    return [{"tag": f"l{round(l)}", "model": PREFIX + RESISTOR, "l": l, "volts": RESISTOR_VOLTS}
            for l in RESISTOR_LENGTHS]


def switch_entries():
    w, l = SWITCH_SIZE
    return [{"tag": form, "model": PREFIX + SWITCH, "w": w, "l": l, "volts": SWITCH_VOLTS, "extra": extra}
            for form, extra in (("plain", ""), ("drawn", DRAWN))]


def render(corner, pdk_root=None):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    steps = [{"index": step(index), "density": density} for index, density in enumerate(densities())]
    return environment.get_template(TEMPLATE).render(
        corner=corner, header=spice.header(corner, pdk_root), grid=grid_entries(), densities=steps,
        resistors=resistor_entries(), switches=switch_entries(), iterations=ITERATIONS,
        frequency=f"{FREQUENCY:g}", omega=f"{2 * math.pi * FREQUENCY:.10g}")


def expected():
    names = [f"ohm_{entry['tag']}" for entry in resistor_entries()]
    names += [f"coff_{entry['tag']}" for entry in switch_entries()]
    for entry in grid_entries():
        for index in range(DENSITY_STEPS):
            names += [f"{quantity}_{entry['tag']}_{step(index)}" for quantity in
                      ("vgs", "density", "gm_id", "gds_id", "vdsat", "cgg", "cgd", "cdd")]
    return names


def simulate(corner, out, pdk_root=None):
    """One ngspice run for one corner; returns its figures."""
    return spice.run(render(corner, pdk_root), Path(out) / corner.name, expect=expected())


def mos_rows(corner, figures):
    rows = []
    for entry in grid_entries():
        for index, density in enumerate(densities()):
            name = f"{entry['tag']}_{step(index)}"
            reached = figures[f"density_{name}"]
            if abs(reached / density - 1) > CONVERGED:
                raise CharacteriseError(f"{corner.name} {entry['name']} L {entry['l']:g} VDS {entry['vds']:g}: reached "
                                        f"{reached:.6g} of {density:g} uA/um, the bias search did not converge")
            rows.append([corner.name, entry["name"], entry["l"], entry["vds"], density,
                         figures[f"vgs_{name}"], figures[f"gm_id_{name}"], figures[f"gds_id_{name}"],
                         figures[f"vdsat_{name}"], figures[f"cgg_{name}"], figures[f"cgd_{name}"],
                         figures[f"cdd_{name}"]])
    return rows


def resistor_rows(corner, figures):
    short, long = RESISTOR_LENGTHS
    r_short, r_long = (figures[f"ohm_{entry['tag']}"] for entry in resistor_entries())
    per_um = (r_long - r_short) / (long - short)
    return [[corner.name, RESISTOR, per_um, r_short - per_um * short]]


def switch_rows(corner, figures):
    w, l = SWITCH_SIZE
    return [[corner.name, SWITCH, w, l, figures["coff_plain"], figures["coff_drawn"]]]


def measure(corner, out, pdk_root=None):
    figures = simulate(corner, out, pdk_root)
    return {"mos": mos_rows(corner, figures), "resistors": resistor_rows(corner, figures),
            "switches": switch_rows(corner, figures)}


def run_corners(corners, out, jobs, pdk_root=None):
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 3))) as pool:
        results = list(pool.map(lambda corner: measure(corner, out, pdk_root), corners))
    merged = {"mos": [], "resistors": [], "switches": []}
    for result in results:
        for kind, rows in result.items():
            merged[kind] += rows
    return merged


def ngspice_version(out, corner):
    log = (Path(out) / corner.name / "run.log").read_text()
    match = re.search(r"ngspice-(\S+)", log)
    if not match:
        raise CharacteriseError(f"{Path(out) / corner.name / 'run.log'}: no ngspice version line")
    return match.group(0)


def kit_path(pdk_root=None):
    return Path(pdk_root or os.environ.get("PDK_ROOT", "")) / "sky130A"


TABLES = {
    "mos": (devices.MOS_FILE, devices.MOS_KEYS + devices.MOS_VALUES),
    "resistors": (devices.RESISTOR_FILE, devices.RESISTOR_KEYS + devices.RESISTOR_VALUES),
    "switches": (devices.SWITCH_FILE, devices.SWITCH_KEYS + devices.SWITCH_VALUES),
}

CONVENTIONS = {
    "mos": [
        "MOS grid: " + ", ".join(f"{model} W = {w:g} um" for model, w in MOS_WIDTHS.items()) + ",",
        "instanced with W and L only, so junction areas are the kit default for that form (ad = as = pd = ps = 0).",
        "nfet source and bulk at 0, pfet source and bulk at vdd. vgs_v is VSG and vds_v is VSD for the pfet.",
        "density_ua_um is |ID|/W, reached by the bias search within 0.01% in the op that gives the row.",
        "gm_id and gds_id in 1/V from the op. cgg_ff_um2 from an .ac at 1 MHz with drain, source and bulk at",
        "AC ground, over W*L (overlaps included). cgd_ff_um is the gate current for a drain drive over W,",
        "cdd_ff_um the drain capacitance with gate, source and bulk at AC ground over W.",
        "Rows are kept where the bias lies beyond the rails (pfet VSG below 0 or above vdd at the grid ends).",
    ],
    "resistors": [
        f"R(l) = ohm_per_um * l + end_ohm, from l = {RESISTOR_LENGTHS[0]:g} and {RESISTOR_LENGTHS[1]:g} um",
        f"with {RESISTOR_VOLTS:g} V across (r0 driven, r1 and bulk at 0), lengths in um.",
        "Note that the body is flat over temperature in ngspice, because the kit gives its value as an equation",
        "and ngspice then drops the model's tc1 and tc2 (skywater-pdk issue 169). Only the heads follow temperature.",
    ],
    "switches": [
        f"Off capacitance at one terminal of the reset switch, gate at 0, that terminal at {SWITCH_VOLTS:g} V DC,",
        "the other terminal, gate and bulk at AC ground, .ac at 1 MHz. c_off_ff with W and L only",
        f"(kit default junctions), c_off_drawn_ff with{DRAWN} (the drawn diffusion that Magic extracts).",
    ],
}


def header(kind, corners, version, kit, limits):
    lines = [
        "generated by python3 -m asaku.characterise (asaku/characterise.py) "
        f"from asaku/templates/{TEMPLATE}; do not edit",
        f"{version}, kit {kit}, corners {' '.join(corner.name for corner in corners)} of {limits}",
    ]
    lines += CONVENTIONS[kind]
    return "".join(f"# {line}\n" for line in lines)


def format_row(row):
    return ",".join(value if isinstance(value, str) else f"{value:.5g}" for value in row)


def write_tables(rows, folder, header_of):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for kind, (name, columns) in TABLES.items():
        text = header_of(kind) + ",".join(columns) + "\n" + "".join(format_row(row) + "\n" for row in rows[kind])
        (folder / name).write_text(text)


def differs(fresh, committed):
    return abs(fresh - committed) > max(RELATIVE * abs(committed), ABSOLUTE)


def rounded(row):
    return tuple(value if isinstance(value, str) else significant(value) for value in row)


def compare_table(rows, path, columns, reader):
    committed = reader(path)
    keys = len(columns) - len(next(iter(committed.values())))
    for row in rows:
        fresh = rounded(row)
        key = fresh[:keys]
        if key not in committed:
            return f"{path}: no row for {format_row(key)}\n  fresh     {format_row(row)}"
        for column, new, old in zip(columns[keys:], fresh[keys:], committed[key]):
            if differs(new, old):
                return (f"{path}: {column} differs\n  committed {format_row(key + committed[key])}\n"
                        f"  fresh     {format_row(row)}")
    made = {rounded(row)[:keys] for row in rows}
    corners = {key[0] for key in made}
    for key in committed:
        if key[0] in corners and key not in made:
            return f"{path}: row {format_row(key)} is not made by the script"
    return None


def compare(rows, folder):
    """The first difference between fresh rows and the tables in a folder, or None."""
    readers = {"mos": devices.read_mos, "resistors": devices.read_resistors, "switches": devices.read_switches}
    for kind, (name, columns) in TABLES.items():
        first = compare_table(rows[kind], Path(folder) / name, columns, readers[kind])
        if first:
            return first
    return None


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m asaku.characterise", description=__doc__)
    parser.add_argument("--corner", action="extend", nargs="+", metavar="NAME",
                        help="corners to run (default: all nine); the tables then hold only these")
    parser.add_argument("--out", default="build/characterise", help="run folders, one per corner")
    parser.add_argument("--data", default=str(devices.DATA), help="folder of the tables")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, at most 3")
    parser.add_argument("--limits", default=str(spice.LIMITS), help="limits file that names the corners")
    parser.add_argument("--check", metavar="NAME", help="re-run one corner and compare with the tables in --data")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        if options.check:
            return check(options)
        return build(options)
    except (spice.SpiceError, devices.TableError, CharacteriseError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1


def check(options):
    corner = spice.corner(options.check, options.limits)
    rows = run_corners([corner], options.out, 1)
    first = compare(rows, options.data)
    if first:
        print(f"characterise: {corner.name} does not match the tables\n{first}", file=sys.stderr)
        return 1
    print(f"characterise: {corner.name} matches the tables in {options.data}")
    return 0


def build(options):
    corners = spice.corners(options.limits)
    if options.corner:
        corners = [spice.corner(name, options.limits) for name in options.corner]
    rows = run_corners(corners, options.out, options.jobs)
    version = ngspice_version(options.out, corners[0])
    kit = kit_path()
    write_tables(rows, options.data, lambda kind: header(kind, corners, version, kit, options.limits))
    devices.load(options.data)
    print(f"characterise: {len(corners)} corners written to {options.data}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
