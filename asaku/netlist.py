"""Netlists rendered from a design point through the Jinja2 templates."""

import re
from pathlib import Path

import jinja2

from . import design as design_module
from .layout import junctions

TEMPLATES = Path(__file__).parent / "templates"

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
CAP, RES = "cap_mim_m3_1", "res_xhigh_po_0p35"
# fgamp around the quad, with the type each template line is written for
FGAMP_TYPES = {
    "M3": PFET, "M4": PFET, "M3d": PFET, "M4d": PFET, "RCM1": RES, "RCM2": RES, "RX": RES,
    "CC2": CAP, "MCN": NFET, "MCP": PFET, "MCH": NFET, "MHB": PFET, "MHD": NFET, "MIN": NFET, "MIP": "pfet_01v8",
    "MA1": PFET, "MA2": PFET, "MA3": NFET, "MA4": NFET, "MA5": PFET, "MA6": NFET, "MA7": PFET, "CC": CAP, "RZ": RES,
    "MB1": NFET, "MB2": NFET, "MB3": NFET, "MB4": NFET, "MB5": NFET, "MB6": NFET, "MB7": NFET, "MB8": NFET, "RB": RES,
    "MREF": PFET, "MIBD": PFET, "MIB": PFET, "RIB": RES, "MBP": PFET,
}
FGAMP_DEVICES = [*design_module.QUAD_DEVICES, *FGAMP_TYPES]
CELL_DEVICES = {"fgquad": design_module.QUAD_DEVICES, "fgamp": FGAMP_DEVICES}
CELL_TYPES = {"fgquad": {}, "fgamp": FGAMP_TYPES}


# an instance of one of the kit's transistors, and its parameters
FET_LINE = re.compile(r"^(X\S+)\s.*?\bsky130_fd_pr__[np]fet_\w+\b(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")
JUNCTIONS = ("ad", "as", "pd", "ps")


def environment():
    """The templates under asaku/templates, with every name required. junction(device) gives the
    drawn junctions of one finger of a design point's transistor, junction_at(w, l) those of a finger
    of that size."""
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    env.globals["junction"] = lambda device: junctions.text(junctions.of(device))
    env.globals["junction_at"] = lambda w, l, strips_pass_gate=False: junctions.text(
        junctions.finger(float(w), float(l), strips_pass_gate))
    return env


def given(value):
    """A junction parameter that is there and not zero; an expression ({sw_ad}) counts as given."""
    if value is None:
        return False
    try:
        return float(value) > 0
    except ValueError:
        return value.startswith("{")


def check_junctions(text, where):
    """Raises naming every transistor line of a rendered deck or netlist without drawn junctions.
    The kit's subcircuits default to zero area, which leaves out the junction capacitance and leakage."""
    bare = []
    for line in text.splitlines():
        match = FET_LINE.match(line.strip())
        if not match:
            continue
        values = {name.lower(): value for name, value in PARAMETER.findall(match.group(2))}
        zero = [name for name in JUNCTIONS if not given(values.get(name))]
        if zero:
            bare.append(f"{match.group(1)} ({', '.join(zero)})")
    if bare:
        raise design_module.DesignError(f"{where}: no drawn junctions on {'; '.join(bare)}")
    return text


def render_template(name, **values):
    """A template of asaku/templates, refused when a transistor line lacks its junctions."""
    text = environment().get_template(name).render(**values)
    return check_junctions(text, name)


def check(design, cell, view="netlist"):
    """Raises unless the design point has every device of the cell, each of the type it is drawn for."""
    if cell not in CELL_DEVICES:
        raise design_module.DesignError(f"no {view} for cell {cell!r}")
    design_module.require(design, CELL_DEVICES[cell], f"the {cell} {view}")
    for name, kind in CELL_TYPES[cell].items():
        if design[name].type != kind:
            raise design_module.DesignError(
                f"{design.path}: [device.{name}] must be {kind} in the {cell} {view}, not {design[name].type}")


def render(design, cell, loop_break=False):
    check(design, cell)
    return render_template(f"{cell}.spice.j2", source=design.path.as_posix(), loop_break=loop_break,
                           **design.devices)


def write(design, cell, path, loop_break=False):
    Path(path).write_text(render(design, cell, loop_break))


def render_point(design):
    """The bench parameters of a design point (benches/*.sp include them)."""
    check(design, "fgquad")
    switch = design["S1"]
    return environment().get_template("fgamp_point.spice.j2").render(
        source=design.path.as_posix(), ipair_nominal_ua=f"{design.ipair_nominal_ua:g}",
        ibias_ua=f"{design.ibias_ua:g}", sw_w=f"{switch.w:g}", sw_l=f"{switch.l:g}",
        sw_junction=" ".join(f"sw_{name}={value:.6g}" for name, value in junctions.of(switch).items()))


def write_point(design, path):
    Path(path).write_text(render_point(design))
