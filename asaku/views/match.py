"""The xschem schematics against the Jinja2 netlists: xschem netlists them headless, netgen compares."""

import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import design as design_module
from .. import netlist
from .. import tools

TIMEOUT = 300
FINAL = "Final result:"
MATCH = "Circuits match uniquely."
PROPERTY_ERRORS = "property errors"
NO_PIN = "(no matching pin)"


# The kit's set-up lets sizes differ by 1% and adds the widths of parallel devices. Both views
# come from the same design point, so sizes must be equal and only equal fingers may merge.
SETUP = """source {kit}
foreach dev $cells1 {{
    if {{[string match sky130_fd_pr__* $dev]}} {{
        property "-circuit1 $dev" tolerance {{w 1e-6}} {{l 1e-6}}
        property "-circuit1 $dev" parallel {{w critical}}
    }}
}}
foreach dev $cells2 {{
    if {{[string match sky130_fd_pr__* $dev]}} {{
        property "-circuit2 $dev" parallel {{w critical}}
    }}
}}
"""


class MatchError(RuntimeError):
    pass


@dataclass
class Result:
    cell: str
    matched: bool
    reasons: list = field(default_factory=list)
    devices: int = 0
    nets: int = 0


def xschem(views, folder, *arguments, tcl=""):
    """xschem without a window, with the views' xschemrc and a HOME of its own in folder.
    xschem keeps one --tcl option, so every setting goes into tcl."""
    folder = Path(folder).resolve()
    home = folder / "home"
    # xschem exits 1 without output when HOME has no .xschem
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = Path(views).resolve() / "xschemrc"
    if not rcfile.is_file():
        raise MatchError(f"{rcfile}: no xschemrc beside the views")
    env = dict(os.environ, HOME=str(home))
    command = ["xschem", "-q", "-x", "--rcfile", str(rcfile), "--tcl", f"set undo_type memory; {tcl}", *arguments]
    return tools.call(command, folder, "xschem.log", TIMEOUT, MatchError, env)


def export_svg(views, cell, path, folder):
    """The schematic as xschem draws it, on a light background."""
    path = Path(path).resolve()
    path.unlink(missing_ok=True)
    schematic = Path(views).resolve() / f"{cell}.sch"
    Path(folder).mkdir(parents=True, exist_ok=True)
    done = xschem(views, folder, "--svg", "--plotfile", str(path), str(schematic), tcl="set dark_colorscheme 0")
    if done.returncode != 0 or not path.is_file():
        raise MatchError(f"{Path(folder) / 'xschem.log'}: xschem did not export {schematic.name} (exit status {done.returncode})")
    return path


def netlist_schematic(views, cell, folder, lvs=True):
    """The netlist of views/CELL.sch for LVS (or for simulation), with the top level as a subcircuit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = Path(views).resolve() / f"{cell}.sch"
    if not schematic.is_file():
        raise MatchError(f"{schematic}: no schematic")
    path = folder / f"{cell}.spice"
    path.unlink(missing_ok=True)
    done = xschem(views, folder, "-n", "-s", "-o", str(folder.resolve()), "-N", path.name, str(schematic),
                  tcl=f"set lvs_netlist {int(lvs)}; set top_subckt 1")
    if done.returncode != 0 or not path.is_file():
        raise MatchError(f"{folder / 'xschem.log'}: xschem did not netlist {schematic.name} (exit status {done.returncode})")
    text = path.read_text()
    if not lvs:
        # xschem comments out the top level's .subckt and .ends outside LVS mode
        lines = [line[2:] if line.startswith(("**.subckt ", "**.ends")) else line
                 for line in text.splitlines() if line.strip() != ".end"]
        text = "\n".join(lines) + "\n"
        path.write_text(text)
    ports(text, cell, path)
    return text


def ports(text, cell, where):
    """Ports of the one .subckt CELL line of a netlist."""
    found = [line.split()[2:] for line in text.splitlines()
             if line.lower().startswith(".subckt ") and len(line.split()) > 1 and line.split()[1] == cell]
    if len(found) != 1:
        raise MatchError(f"{where}: {len(found)} .subckt {cell} lines, expected one")
    return found[0]


def wrapper(cell, names):
    """A cell that places CELL by position, so that a change of its pin order changes what is connected."""
    joined = " ".join(names)
    return f"\n.subckt {cell}_ports {joined}\nXdut {joined} {cell}\n.ends\n"


def property_difference(pair):
    """'M3 W 4.5 against M3_1 W 4.0' from one netgen property error."""
    return " against ".join(f"{device.split(':')[-1]} " + " ".join(f"{key} {value}" for key, value in values)
                            for device, values in pair)


def folded(text):
    """Transistor lines with more than one gate finger. The kit's set-up drops nf, and the
    templates draw every finger as its own instance."""
    found = []
    for line in text.splitlines():
        fingers = re.search(r"\bnf\s*=\s*(\S+)", line)
        if line[:1] in "Xx" and fingers and fingers.group(1) != "1":
            found.append(f"{line.split()[0]}: nf={fingers.group(1)}, where the template has one gate per instance")
    return found


def junction_table(text):
    """{device: set of (ad, as, pd, ps)} of the transistor lines of a netlist, a template's
    fingers (XM1_1, XM1_2) under their device's name (XM1)."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        match = netlist.FET_LINE.match(line.strip())
        if not match:
            continue
        values = {name.lower(): value for name, value in netlist.PARAMETER.findall(match.group(2))}
        name = re.sub(r"_\d+$", "", match.group(1))
        found.setdefault(name, set()).add(tuple(values.get(key, "none") for key in netlist.JUNCTIONS))
    return found


def number(text):
    """A netlist value as a number where it is one, so that 1.5 and 1.50 agree."""
    try:
        return float(text)
    except ValueError:
        return text


def junction_reasons(schematic, template):
    """Devices whose junctions differ between the two netlists. netgen cannot see them, because the
    kit's set-up deletes ad, as, pd and ps before it compares."""
    ours, theirs = junction_table(schematic), junction_table(template)
    reasons = []
    for name in sorted(set(ours) | set(theirs)):
        first = {tuple(map(number, entry)) for entry in ours.get(name, ())}
        second = {tuple(map(number, entry)) for entry in theirs.get(name, ())}
        if first != second:
            reasons.append(f"{name}: junctions {sorted(first) or 'missing'} against {sorted(second) or 'missing'}")
    return reasons


def final_reasons(report):
    """What the final result of netgen's report says is wrong."""
    if FINAL not in report:
        return ["netgen wrote no final result"]
    final = " ".join(report[report.rindex(FINAL) + len(FINAL):].split())
    reasons = []
    if not final.startswith(MATCH):
        reasons.append(f"netgen: {final.rstrip('.').strip() or 'no verdict'}")
    if PROPERTY_ERRORS in final.lower():
        reasons.append("netgen: property errors")
    return reasons


def cell_reasons(entry):
    """What one compared cell of netgen's JSON shows wrong."""
    name = entry["name"][0]
    reasons = [f"{name}: {len(entry[key])} {key}" for key in ("badnets", "badelements") if entry.get(key)]
    pins = entry.get("pins") or [[], []]
    if len(pins) != 2 or len(pins[0]) != len(pins[1]):
        raise ValueError("pin lists of unequal length")
    for first, second in zip(*pins):
        if NO_PIN in (first, second):
            reasons.append(f"{name}: pin {second if first == NO_PIN else first} has no match")
    reasons += [f"{name}: {property_difference(pair)}" for pair in entry.get("properties") or []]
    return reasons


def counts(entry):
    """Devices and nets of the first circuit of a compared cell."""
    return sum(count for _, count in entry["devices"][0]), int(entry["nets"][0])


def verdict(cell, report, data):
    """Result of one netgen run from its report text and its JSON."""
    top = f"{cell}_ports"
    reasons = final_reasons(report)
    if not isinstance(data, list):
        return Result(cell, False, reasons + ["netgen's JSON is not a list of cells"])
    compared = [entry for entry in data if isinstance(entry, dict) and "name" in entry]
    names = [entry["name"] for entry in compared]
    for wanted in (top, cell):
        if [wanted, wanted] not in names:
            reasons.append(f"netgen did not compare {wanted}")
    devices = nets = 0
    for entry in compared:
        try:
            reasons += cell_reasons(entry)
            if entry["name"] == [cell, cell]:
                devices, nets = counts(entry)
        except (KeyError, TypeError, ValueError, IndexError, AttributeError):
            reasons.append(f"garbled cell in netgen's JSON: {str(entry)[:80]}")
    return Result(cell, not reasons, reasons, devices, nets)


def compare(views, cell, template, folder, kit):
    """views/CELL.sch against the template's netlist of CELL, by netgen with the kit's set-up."""
    folder = Path(folder)
    schematic = netlist_schematic(views, cell, folder)
    try:
        reference = Path(template).read_text()
    except OSError as error:
        raise MatchError(f"{template}: cannot read the netlist ({error.strerror})") from None
    names = ports(reference, cell, template)
    (folder / "schematic.spice").write_text(schematic + wrapper(cell, names))
    (folder / "template.spice").write_text(reference + wrapper(cell, names))
    setup = design_module.kit_root(kit) / "libs.tech" / "netgen" / f"{kit}_setup.tcl"
    if not setup.is_file():
        raise MatchError(f"{setup}: no netgen set-up in the kit")
    (folder / "setup.tcl").write_text(SETUP.format(kit=setup))
    for name in ("comp.out", "comp.json"):
        (folder / name).unlink(missing_ok=True)
    top = f"{cell}_ports"
    tools.call(["netgen", "-batch", "lvs", f"schematic.spice {top}", f"template.spice {top}", "setup.tcl", "comp.out",
                "-json"], folder, "netgen.log", TIMEOUT, MatchError)
    try:
        report = (folder / "comp.out").read_text()
        data = json.loads((folder / "comp.json").read_text())
    except OSError as error:
        raise MatchError(f"{folder}: netgen left no report ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise MatchError(f"{folder / 'comp.json'}: not JSON ({error})") from None
    result = verdict(cell, report, data)
    simulation = netlist_schematic(views, cell, folder / "simulation", lvs=False)
    reasons = folded(schematic) + junction_reasons(simulation, reference)
    if reasons:
        result.matched = False
        result.reasons += reasons
    return result
