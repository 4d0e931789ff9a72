"""Device characterisation at the specification's corners, written to the tables that asaku.devices reads."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path


from . import design as design_module
from . import devices, spice
from .netlist import render_template
from .equations import mirror_unit
from .layout import junctions

TEMPLATE = "devices.spice.j2"
PREFIX = "sky130_fd_pr__"

DESIGN = Path("designs/fgamp.toml")
MOS_MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
MIRROR = "ibias mirror unit"
DRAINS = [0.3, 0.4, 0.5, 0.6, 0.7, 1.1]
DENSITY_RANGE = (0.05, 20.0)
# the top density falls as 1/L above 1 um: a 4 um nfet reaches only 16 uA/um at VDS 0.3 V at ss 125 C
DENSITY_TOP_L = 1.0
DENSITY_STEPS = 11
# the nfet VGS and pfet VSG at which the first density's search starts
START = 0.25
ITERATIONS = 8
# an operating point must hit its target density this closely, or the corner fails
CONVERGED = 1e-4

RESISTOR = "res_xhigh_po_0p35"
RESISTOR_LENGTHS = [10.0, 50.0]
RESISTOR_VOLTS = 0.1

SWITCH = "nfet_01v8_lvt"
SWITCH_SIZE = (0.42, 0.5)
SWITCH_VOLTS = 0.5

FREQUENCY = 1e6

# comparison limits of --check
RELATIVE = 1e-3
ABSOLUTE = 1e-4


class CharacteriseError(RuntimeError):
    pass


def significant(value, digits=5):
    return float(f"{value:.{digits}g}")


def densities(l):
    low, high = DENSITY_RANGE
    high *= min(1.0, DENSITY_TOP_L / l)
    ratio = (high / low) ** (1 / (DENSITY_STEPS - 1))
    return [significant(low * ratio ** step) for step in range(DENSITY_STEPS)]


def size(value):
    return round(value, 6)


def geometries(design):
    """{(model, W, L): names of the devices} for the lvt devices of the hand model (the quad and the Block I
    loads) and the ibias mirror unit. The error amplifier and the bias are not in the hand model, and the reset
    switches have a table of their own."""
    found = {}
    quad = [name for name in design_module.QUAD_DEVICES if name not in junctions.SWITCHES]
    modelled = quad + design_module.LOAD_DEVICES
    for device in (design.devices[name] for name in modelled if name in design.devices):
        if device.type in MOS_MODELS:
            found.setdefault((device.type, size(device.w), size(device.l)), []).append(device.name)
    unit = mirror_unit(design)
    found.setdefault((unit.type, size(unit.w), size(unit.l)), []).append(MIRROR)
    return dict(sorted(found.items()))


def tag(model, w, l, vds):
    return f"{model[0]}{round(w * 1000)}_{round(l * 1000)}_{round(vds * 10)}"


def step(index):
    return f"d{index:02d}"


def grid_entries(sizes):
    entries = []
    for model, w, l in sizes:
        for vds in DRAINS:
            entries.append({
                "tag": tag(model, w, l, vds), "model": PREFIX + model, "name": model, "kind": model[0],
                "w": w, "l": l, "vds": vds, "area": f"{w * l:.6g}", "start": START,
                "junction": junctions.text(junctions.finger(w, l)),
                "targets": {step(index): f"{w * density:.6g}e-6" for index, density in enumerate(densities(l))},
            })
    return entries


def resistor_entries():
    return [{"tag": f"l{round(l)}", "model": PREFIX + RESISTOR, "l": l, "volts": RESISTOR_VOLTS}
            for l in RESISTOR_LENGTHS]


def switch_entries():
    w, l = SWITCH_SIZE
    junction = junctions.text(junctions.finger(w, l, strips_pass_gate=True))
    return [{"tag": "drawn", "model": PREFIX + SWITCH, "w": w, "l": l, "volts": SWITCH_VOLTS, "junction": junction}]


def render(corner, sizes, pdk_root=None):
    steps = [{"index": step(index)} for index in range(DENSITY_STEPS)]
    return render_template(TEMPLATE,
        corner=corner, header=spice.header(corner, pdk_root), grid=grid_entries(sizes), densities=steps,
        resistors=resistor_entries(), switches=switch_entries(), iterations=ITERATIONS,
        frequency=f"{FREQUENCY:g}", omega=f"{2 * math.pi * FREQUENCY:.10g}")


def expected(sizes):
    names = [f"ohm_{entry['tag']}" for entry in resistor_entries()]
    names += [f"coff_{entry['tag']}" for entry in switch_entries()]
    for entry in grid_entries(sizes):
        for index in range(DENSITY_STEPS):
            names += [f"{quantity}_{entry['tag']}_{step(index)}" for quantity in
                      ("vgs", "density", "gm_id", "gds_id", "vdsat", "cgg", "cgd", "cdd")]
    return names


def simulate(corner, sizes, out, pdk_root=None):
    """One ngspice run for one corner; returns its figures."""
    return spice.run(render(corner, sizes, pdk_root), Path(out) / corner.name, expect=expected(sizes))


def mos_rows(corner, sizes, figures):
    rows = []
    for entry in grid_entries(sizes):
        for index, density in enumerate(densities(entry["l"])):
            name = f"{entry['tag']}_{step(index)}"
            reached = figures[f"density_{name}"]
            if abs(reached / density - 1) > CONVERGED:
                raise CharacteriseError(f"{corner.name} {devices.geometry_name(entry['name'], entry['w'], entry['l'])} "
                                        f"VDS {entry['vds']:g}: reached "
                                        f"{reached:.6g} of {density:g} uA/um, the bias search did not converge")
            rows.append([corner.name, entry["name"], entry["w"], entry["l"], entry["vds"], density,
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
    return [[corner.name, SWITCH, w, l, figures["coff_drawn"]]]


def measure(corner, sizes, out, pdk_root=None):
    figures = simulate(corner, sizes, out, pdk_root)
    return {"mos": mos_rows(corner, sizes, figures), "resistors": resistor_rows(corner, figures),
            "switches": switch_rows(corner, figures)}


def run_corners(corners, sizes, out, jobs, pdk_root=None):
    results = spice.each(lambda corner: measure(corner, sizes, out, pdk_root), corners, jobs, "characterise",
                         error=CharacteriseError).values()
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


# named by variable, so that the table does not carry this machine's path
KIT = "$PDK_ROOT/sky130A"


TABLES = {
    "mos": (devices.MOS_FILE, devices.MOS_KEYS, devices.MOS_VALUES),
    "resistors": (devices.RESISTOR_FILE, devices.RESISTOR_KEYS, devices.RESISTOR_VALUES),
    "switches": (devices.SWITCH_FILE, devices.SWITCH_KEYS, devices.SWITCH_VALUES),
}

CONVENTIONS = {
    "mos": [
        "Each finger carries the junctions that asaku/layout draws for it (asaku/layout/junctions.py).",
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
        "the other terminal, gate and bulk at AC ground, .ac at 1 MHz, with the drawn junctions",
        f"{switch_entries()[0]['junction']} (as Magic extracts them).",
    ],
}


@dataclass
class Provenance:
    design: str
    sizes: dict
    corners: list
    version: str
    kit: Path
    limits: str


def geometry_lines(provenance):
    lines = [f"MOS geometries (W/L in um) of the design point {provenance.design} and no others,",
             "so that a lookup at any other size fails:"]
    lines += [f"  {devices.geometry_name(*geometry)} ({', '.join(names)})"
              for geometry, names in provenance.sizes.items()]
    return lines


def header(kind, provenance):
    lines = [
        f"generated by python3 -m asaku.characterise --design {provenance.design} (asaku/characterise.py) "
        f"from asaku/templates/{TEMPLATE}; do not edit",
        f"{provenance.version}, kit {provenance.kit}, corners {' '.join(corner.name for corner in provenance.corners)} "
        f"of {provenance.limits}",
    ]
    if kind == "mos":
        lines += geometry_lines(provenance)
    lines += CONVENTIONS[kind]
    return "".join(f"# {line}\n" for line in lines)


def format_row(row, keys=0):
    """Key columns in full, so that a drawn size survives, and values to 5 significant digits."""
    return ",".join(value if isinstance(value, str) else f"{value:.10g}" if column < keys else f"{value:.5g}"
                    for column, value in enumerate(row))


def write_tables(rows, folder, header_of):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for kind, (name, keys, values) in TABLES.items():
        lines = [format_row(row, len(keys)) + "\n" for row in rows[kind]]
        (folder / name).write_text(header_of(kind) + ",".join(keys + values) + "\n" + "".join(lines))


def differs(fresh, committed):
    return abs(fresh - committed) > max(RELATIVE * abs(committed), ABSOLUTE)


def rounded(row, keys):
    return tuple(value if isinstance(value, str) else significant(value, 10 if column < keys else 5)
                 for column, value in enumerate(row))


def compare_table(rows, path, keys, values, reader):
    committed = reader(path)
    count = len(keys)
    for row in rows:
        fresh = rounded(row, count)
        key = fresh[:count]
        if key not in committed:
            return f"{path}: no row for {format_row(key, count)}\n  fresh     {format_row(row, count)}"
        for column, new, old in zip(values, fresh[count:], committed[key]):
            if differs(new, old):
                return (f"{path}: {column} differs\n  committed {format_row(key + committed[key], count)}\n"
                        f"  fresh     {format_row(row, count)}")
    made = {rounded(row, count)[:count] for row in rows}
    corners = {key[0] for key in made}
    for key in committed:
        if key[0] in corners and key not in made:
            return f"{path}: row {format_row(key, count)} is not made by the script"
    return None


def compare(rows, folder):
    """The first difference between fresh rows and the tables in a folder, or None."""
    readers = {"mos": devices.read_mos, "resistors": devices.read_resistors, "switches": devices.read_switches}
    for kind, (name, keys, values) in TABLES.items():
        first = compare_table(rows[kind], Path(folder) / name, keys, values, readers[kind])
        if first:
            return first
    return None


def geometry_mismatch(sizes, held):
    """Lines naming each geometry of the design point that the table lacks and each it holds beyond them."""
    def among(geometry, others):
        return any(geometry[0] == other[0] and devices.same_size(geometry[1], other[1])
                   and devices.same_size(geometry[2], other[2]) for other in others)

    lines = [f"  missing {devices.geometry_name(*geometry)} ({', '.join(names)})"
             for geometry, names in sizes.items() if not among(geometry, held)]
    lines += [f"  extra   {devices.geometry_name(*geometry)}" for geometry in held if not among(geometry, sizes)]
    return lines


def load_design(path):
    # the kit itself is checked when the first deck is rendered
    return design_module.load(path, check_kit=False)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m asaku.characterise", description=__doc__)
    parser.add_argument("--design", default=str(DESIGN), help="design point whose MOS geometries are characterised")
    parser.add_argument("--corner", action="extend", nargs="+", metavar="NAME",
                        help="corners to run (default: all nine); the tables then hold only these")
    parser.add_argument("--out", default="build/characterise", help="run folders, one per corner")
    parser.add_argument("--data", default=str(devices.DATA), help="folder of the tables")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, at most 3")
    parser.add_argument("--limits", default=str(spice.LIMITS), help="limits file that names the corners")
    parser.add_argument("--check", metavar="NAME", help="re-run one corner, or all, and compare with the tables in --data")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        if options.check:
            return check(options)
        return build(options)
    except (spice.SpiceError, devices.TableError, design_module.DesignError, CharacteriseError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1


def check(options):
    """Re-runs one corner, or every corner for 'all', and compares with the committed tables."""
    if options.check == "all":
        corners = spice.corners(options.limits)
    else:
        corners = [spice.corner(options.check, options.limits)]
    sizes = geometries(load_design(options.design))
    table = devices.load(options.data)
    for corner in corners:
        mismatch = geometry_mismatch(sizes, table.geometries(corner.name))
        if mismatch:
            print(f"characterise: {table.paths[0]} was not made for the sizes of {options.design} at {corner.name}\n"
                  + "\n".join(mismatch) + f"\n{devices.RECHARACTERISE}", file=sys.stderr)
            return 1
    rows = run_corners(corners, list(sizes), options.out, options.jobs)
    first = compare(rows, options.data)
    names = " ".join(corner.name for corner in corners)
    if first:
        print(f"characterise: {names}: does not match the tables\n{first}", file=sys.stderr)
        return 1
    verb = "matches" if len(corners) == 1 else "match"
    print(f"characterise: {names} {verb} the tables in {options.data}")
    return 0


def build(options):
    corners = spice.corners(options.limits)
    if options.corner:
        corners = [spice.corner(name, options.limits) for name in options.corner]
    sizes = geometries(load_design(options.design))
    rows = run_corners(corners, list(sizes), options.out, options.jobs)
    provenance = Provenance(options.design, sizes, corners, ngspice_version(options.out, corners[0]), KIT,
                            options.limits)
    write_tables(rows, options.data, lambda kind: header(kind, provenance))
    devices.load(options.data)
    print(f"characterise: {len(corners)} corners of {len(sizes)} MOS geometries written to {options.data}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
