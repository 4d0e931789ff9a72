"""The xschem schematics against the Jinja2 netlists: xschem netlists them headless, netgen compares."""

import json
import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import design as design_module

TIMEOUT = 300
FINAL = "Final result:"
MATCH = "Circuits match uniquely."
PROPERTY_ERRORS = "property errors"
NO_PIN = "(no matching pin)"


# The kit's set-up lets sizes differ by 1%. Both views come from the same design point, so
# anything but equal sizes (after parallel merging) is a fault.
SETUP = """source {kit}
foreach dev $cells1 {{
    if {{[string match sky130_fd_pr__* $dev]}} {{
        property "-circuit1 $dev" tolerance {{w 1e-6}} {{l 1e-6}}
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


def call(command, folder, what, env=None):
    """Runs a tool in folder, with its output in folder/NAME.log. Raises on a missing tool or a time-out."""
    try:
        done = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise MatchError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MatchError(f"{folder}: {what} did not finish in {TIMEOUT} s") from None
    (Path(folder) / f"{what}.log").write_text(done.stdout + done.stderr)
    return done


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
    return call(command, folder, "xschem", env)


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


def netlist_schematic(views, cell, folder):
    """The LVS netlist of views/CELL.sch, with the top level as a subcircuit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = Path(views).resolve() / f"{cell}.sch"
    if not schematic.is_file():
        raise MatchError(f"{schematic}: no schematic")
    path = folder / f"{cell}.spice"
    path.unlink(missing_ok=True)
    done = xschem(views, folder, "-n", "-s", "-o", str(folder.resolve()), "-N", path.name, str(schematic),
                  tcl="set lvs_netlist 1; set top_subckt 1")
    if done.returncode != 0 or not path.is_file():
        raise MatchError(f"{folder / 'xschem.log'}: xschem did not netlist {schematic.name} (exit status {done.returncode})")
    text = path.read_text()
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
    try:
        sides = [f"{device.split(':')[-1]} " + " ".join(f"{key} {value}" for key, value in values)
                 for device, values in pair]
    except (TypeError, ValueError):
        return f"property error {pair!r}"
    return " against ".join(sides)


def verdict(cell, report, data):
    """Result of one netgen run from its report text and its JSON."""
    top = f"{cell}_ports"
    reasons = []
    if FINAL not in report:
        return Result(cell, False, ["netgen wrote no final result"])
    final = report[report.rindex(FINAL) + len(FINAL):].split()
    final = " ".join(final)
    if not final.startswith(MATCH):
        reasons.append(f"netgen: {final.rstrip('.').strip() or 'no verdict'}")
    if PROPERTY_ERRORS in final.lower():
        reasons.append("netgen: property errors")
    if not isinstance(data, list):
        return Result(cell, False, reasons + ["netgen's JSON is not a list of cells"])
    compared = [entry for entry in data if isinstance(entry, dict) and "name" in entry]
    if not any(entry.get("name") == [top, top] for entry in compared):
        reasons.append(f"netgen did not compare {top}")
    devices = nets = 0
    for entry in compared:
        names = entry.get("name")
        for key in ("badnets", "badelements"):
            if entry.get(key):
                reasons.append(f"{names[0]}: {len(entry[key])} {key}")
        pins = entry.get("pins") or []
        for name, other in zip(*pins) if len(pins) == 2 else []:
            if NO_PIN in (name, other):
                reasons.append(f"{names[0]}: pin {other if name == NO_PIN else name} has no match")
        for pair in entry.get("properties") or []:
            reasons.append(f"{names[0]}: {property_difference(pair)}")
        if names == [cell, cell]:
            try:
                devices = sum(count for _, count in entry["devices"][0])
                nets = int(entry["nets"][0])
            except (KeyError, TypeError, ValueError, IndexError):
                reasons.append(f"{cell}: no device or net count in netgen's JSON")
    if not reasons and not devices:
        reasons.append(f"netgen did not compare {cell}")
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
    call(["netgen", "-batch", "lvs", f"schematic.spice {top}", f"template.spice {top}", "setup.tcl", "comp.out",
          "-json"], folder, "netgen")
    try:
        report = (folder / "comp.out").read_text()
        data = json.loads((folder / "comp.json").read_text())
    except OSError as error:
        raise MatchError(f"{folder}: netgen left no report ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise MatchError(f"{folder / 'comp.json'}: not JSON ({error})") from None
    return verdict(cell, report, data)
