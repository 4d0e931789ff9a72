"""asaku command line: build the netlists and layouts of a design point."""

import argparse
import sys
from pathlib import Path

from . import design as design_module
from . import netlist
from .layout import fgquad

CELLS = ["fgquad"]


def build(design_path, out):
    design = design_module.load(design_path)
    out = Path(out)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        netlist.write(design, cell, out / "spice" / f"{cell}.spice")
    fgquad.write(design, out / "gds" / "fgquad.gds")
    return design


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asaku")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="netlists and layouts from a design point")
    build_parser.add_argument("design", nargs="?", default="designs/fgamp.toml")
    build_parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)

    try:
        if args.command == "build":
            build(args.design, args.out)
    except design_module.DesignError as error:
        print(f"asaku: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
