"""The decks under benches/, rendered with the project's header for runs outside signoff."""

import re
from pathlib import Path

from . import spice, text
from .netlist import check_junctions

BENCHES = Path(__file__).resolve().parent.parent / "benches"
POINT = "fgamp_point.spice"
INCLUDE = re.compile(r"(?im)^\.include\s+(\S+)\s*$")
# every line that ngspice reads another file by: .inc, .include, .lib, indented or not
NOMINAL = re.compile(r"(?im)^\.param\b.*?\bipair_nominal_ua\s*=\s*([-+]?[0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?)")
READ = re.compile(r"(?im)^[ \t]*\.(?:inc\w*|lib)\b[ \t]*(.*?)[ \t]*$")


class BenchError(spice.SpiceError):
    pass


def deck_path(name, folder=BENCHES):
    path = Path(folder) / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"no bench deck {path}")
    return path


def nominal_ua(point):
    """The stated nominal pair current of a design point's bench parameters."""
    match = NOMINAL.search(text.read(point, "design point parameters", BenchError))
    if not match:
        raise BenchError(f"{point}: no ipair_nominal_ua")
    return float(match.group(1))


def render(name, corner, netlist, point, params=None, folder=BENCHES, seed=None):
    """Title, the corner's header, the cell netlist, the deck with its point include pointed at point,
    then params, which win over the deck's defaults as signoff's do. A seed makes the run a mismatch
    sample."""
    path = deck_path(name, folder)
    title, _, body = check_junctions(path.read_text(), path).partition("\n")
    reads, includes = READ.findall(body), INCLUDE.findall(body)
    if len(reads) != 1 or [Path(each).name for each in includes] != [POINT]:
        raise BenchError(f"{path}: includes {', '.join(reads) or 'nothing'}, not only the design point's {POINT}")
    body = INCLUDE.sub(lambda _: f".include {Path(point).resolve().as_posix()}", body)
    header = spice.header(corner) if seed is None else spice.header(corner, seed=seed, mismatch=True)
    lines = [title, header, f".include {Path(netlist).resolve().as_posix()}", body.rstrip()]
    end = lines[-1].rsplit("\n", 1)
    if end[-1].strip().lower() != ".end":
        raise BenchError(f"{path}: the deck does not end with .end")
    lines[-1] = end[0]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    return "\n".join(lines + [".end", ""])


def run(name, corner, netlist, point, folder, params=None, expect=(), seed=None):
    """One bench at one corner in its own folder; its figures."""
    return spice.run(render(name, corner, netlist, point, params, seed=seed), folder, expect)
