"""Netlists rendered from a design point through the Jinja2 templates."""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def render(design, cell):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template(f"{cell}.spice.j2")
    return template.render(source=design.path.as_posix(), **design.devices)


def write(design, cell, path):
    Path(path).write_text(render(design, cell))
