"""Netlists rendered from a design point through the Jinja2 templates."""

from pathlib import Path

import jinja2

from . import design as design_module

TEMPLATES = Path(__file__).parent / "templates"

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
CAP, RES = "cap_mim_m3_1", "res_xhigh_po_0p35"
# fgamp around the quad, with the type each template line is written for
FGAMP_TYPES = {
    "M3": PFET, "M4": PFET, "M3d": PFET, "M4d": PFET, "RCM1": RES, "RCM2": RES, "RX": RES,
    "CC2": CAP, "MCN": NFET, "MCP": PFET, "MIN": NFET, "MIP": "pfet_01v8",
    "MA1": PFET, "MA2": PFET, "MA3": NFET, "MA4": NFET, "MA5": PFET, "MA6": NFET, "MA7": PFET, "CC": CAP, "RZ": RES,
    "MB1": NFET, "MB2": NFET, "MB3": NFET, "MB4": NFET, "MB5": NFET, "MB6": NFET, "MB7": NFET, "MB8": NFET, "RB": RES,
    "MREF": PFET, "MIBD": PFET, "MIB": PFET, "RIB": RES, "MBP": PFET,
}
FGAMP_DEVICES = [*design_module.QUAD_DEVICES, *FGAMP_TYPES]
CELL_DEVICES = {"fgquad": design_module.QUAD_DEVICES, "fgamp": FGAMP_DEVICES}
CELL_TYPES = {"fgquad": {}, "fgamp": FGAMP_TYPES}


def environment():
    """The templates under asaku/templates, with every name required."""
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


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
    template = environment().get_template(f"{cell}.spice.j2")
    return template.render(source=design.path.as_posix(), loop_break=loop_break, **design.devices)


def write(design, cell, path, loop_break=False):
    Path(path).write_text(render(design, cell, loop_break))


def render_point(design):
    """The bench parameters of a design point (benches/*.sp include them)."""
    check(design, "fgquad")
    switch = design["S1"]
    return environment().get_template("fgamp_point.spice.j2").render(
        source=design.path.as_posix(), ipair_nominal_ua=f"{design.ipair_nominal_ua:g}",
        ibias_ua=f"{design.ibias_ua:g}", sw_w=f"{switch.w:g}", sw_l=f"{switch.l:g}")


def write_point(design, path):
    Path(path).write_text(render_point(design))
