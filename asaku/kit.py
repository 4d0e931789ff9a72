"""Numbers read from the kit's own model files."""

import functools
import os
import re
from pathlib import Path

from . import spice

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class KitError(ValueError):
    pass


def model_file(name, pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    path = root / "sky130A" / "libs.tech" / "combined" / "continuous" / name
    if not path.is_file():
        raise KitError(f"no {name} under PDK_ROOT ({root})")
    return path


def corner_parameter(text, name, path):
    """A '.param NAME = {BASE+corner_factor*SHIFT} + ...MC_PR_SWITCH...' line at corner_factor 1 and no MC."""
    pattern = (rf"^\.param\s+{name}\s*=\s*\{{\s*{NUMBER}\s*\+\s*corner_factor\s*\*\s*{NUMBER}\s*\}}"
               r"\s*(\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*.*)?$")
    found = [re.match(pattern, line.strip()) for line in text.splitlines() if re.match(rf"\.param\s+{name}\b", line.strip())]
    if len(found) != 1 or found[0] is None:
        raise KitError(f"{path}: no single parameter line of the expected form for {name}")
    return float(found[0].group(1)) + float(found[0].group(2))


def xhigh_body_tc(corner, pdk_root=None):
    """(tc1, tc2, tnom) of the res_xhigh_po body at a corner, from the kit's resbody model card.

    ngspice drops these for a resistor whose value is an expression (skywater-pdk issue 169),
    so simulated res_xhigh_po is flat over temperature."""
    parameters = model_file(f"parameters_res_{spice.RES[corner.res]}.spice", pdk_root)
    sheet = corner_parameter(parameters.read_text(), "sw_sky130_fd_pr__res_xhigh_po_rs", parameters)
    models = model_file("models_resistors.spice", pdk_root)
    card = (rf"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*{NUMBER}\s*-\s*{NUMBER}\s*\*\s*sw_sky130_fd_pr__res_xhigh_po_rs\s*\}}"
            rf"\s+tc2\s*=\s*{NUMBER}\s+tnom\s*=\s*{NUMBER}\s*$")
    cards = [re.match(card, line.strip()) for line in models.read_text().splitlines()
             if line.strip().startswith(".model resbody ")]
    matched = [match for match in cards if match]
    # the xhigh card is the one whose tc1 follows the xhigh sheet parameter
    if len(matched) != 1:
        raise KitError(f"{models}: no single resbody card of the expected form for res_xhigh_po")
    base, slope, tc2, tnom = (float(value) for value in matched[0].groups())
    return base - slope * sheet, tc2, tnom


def xhigh_tc_factor(corner, pdk_root=None):
    """Body resistance at the corner's temperature over its value at tnom, by the kit's card."""
    tc1, tc2, tnom = xhigh_body_tc(corner, pdk_root)
    delta = corner.temp - tnom
    return 1 + tc1 * delta + tc2 * delta ** 2


@functools.lru_cache(maxsize=4)
def model_lines(path):
    return path.read_text().splitlines()


# geometry parameters that the kit's xschem symbols write on every transistor line
FET_GEOMETRY = ("ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd")


# a parameter of a model card or subcircuit line, its value a number, a name or an {expression}
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
PREFIX = "sky130_fd_pr__"


def subcircuit(model, pdk_root=None):
    """Lines of the kit's subcircuit of model, .subckt to .ends, with its path and full name."""
    name = model if model.startswith(PREFIX) else PREFIX + model
    path = model_file("models_fet.spice", pdk_root)
    lines = model_lines(path)
    start = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(start) != 1:
        raise KitError(f"{path}: no single subcircuit {name}")
    end = next((i for i in range(start[0], len(lines)) if lines[i].split()[:1] == [".ends"]), None)
    if end is None:
        raise KitError(f"{path}: subcircuit {name} has no .ends")
    return path, name, lines[start[0]:end]


def fet_defaults(model, width, pdk_root=None):
    """{parameter: value} of FET_GEOMETRY that a line without them gets from the kit's subcircuit of model
    (a number, or {K/w} at the finger width)."""
    path, model, lines = subcircuit(model, pdk_root)
    text = ""
    for line in lines[1:]:
        if not (line.startswith("+") or line.startswith(".param")):
            break
        text += " " + line.lstrip("+").replace(".param", "", 1)
    found = dict(PARAMETER.findall(text))
    values = {}
    for name in FET_GEOMETRY:
        value = found.get(name)
        number = re.fullmatch(NUMBER, value or "")
        over_width = re.fullmatch(rf"\{{\s*{NUMBER}\s*/\s*w\s*\}}", value or "")
        if number:
            values[name] = float(value)
        elif over_width:
            values[name] = float(over_width.group(1)) / width
        else:
            raise KitError(f"{path}: {model} gives {name} as {value!r}, neither a number nor K/w")
    return values
