"""asaku command line: build the netlists, schematics and layouts of a design point."""

import argparse
import sys
from pathlib import Path

from . import design as design_module
from . import netlist
from .layout import fgquad, rules
from .views import match, xschem

CELLS = ["fgquad", "fgamp"]


def build(design_path, out):
    design = design_module.load(design_path)
    out = Path(out)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        netlist.write(design, cell, out / "spice" / f"{cell}.spice")
    netlist.write_point(design, out / "spice" / "fgamp_point.spice")
    fgquad.write(design, out / "gds" / "fgquad.gds")
    xschem.write(design, out / "xschem")
    match.export_svg(out / "xschem", "fgamp", out / "xschem" / "fgamp.svg", out / "xschem" / "svg")
    return design


def check_rules(gds, cell, design_path):
    """Runs the project rule deck. Returns the exit status: 0 clean, 1 findings."""
    dummies = design_module.load(design_path).dummies if design_path else 1
    quad, findings = rules.check(gds, cell, dummies)
    for finding in findings:
        print(f"rules: {quad.cell}: {finding}")
    if findings:
        print(f"rules: {gds}: {len(findings)} finding{'s' if len(findings) > 1 else ''}")
        return 1
    count = len(rules.rows(quad))
    print(f"rules: {gds}: {quad.cell} clean, {len(quad.fingers)} fingers in {count} rows,"
          f" ring closed on {quad.nets['ground']}, {dummies} or more dummies at each row end, unit fingers, common centroid,"
          f" lvtn 0.18 um around every lvt gate")
    return 0


def check_schematics(design_path, views, netlists, out):
    """netgen on each schematic against its netlist. Returns the exit status: 0 all match, 1 a mismatch."""
    kit = design_module.load(design_path).kit
    failed = 0
    for cell in CELLS:
        result = match.compare(views, cell, Path(netlists) / f"{cell}.spice", Path(out) / cell, kit)
        if result.matched:
            print(f"schematic: {cell}: {views}/{cell}.sch matches {netlists}/{cell}.spice in netgen, pins in order and sizes"
                  f" equal ({result.devices} devices and {result.nets} nets after parallel merging)")
        else:
            failed += 1
            for reason in result.reasons:
                print(f"schematic: {cell}: {reason} (see {Path(out) / cell / 'comp.out'})")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asaku")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="netlists, schematics and layouts from a design point")
    build_parser.add_argument("design", nargs="?", default="designs/fgamp.toml")
    build_parser.add_argument("--out", default="build")
    rules_parser = commands.add_parser("rules", help="the project rule deck on a built layout")
    rules_parser.add_argument("gds")
    rules_parser.add_argument("--cell", help="cell to check, by default the only top cell")
    rules_parser.add_argument("--design", help="design point that sets the dummies at each row end (default 1)")
    schematic_parser = commands.add_parser("schematic", help="netgen on the xschem schematics against the netlists")
    schematic_parser.add_argument("--design", default="designs/fgamp.toml", help="design point that names the kit")
    schematic_parser.add_argument("--views", default="build/xschem")
    schematic_parser.add_argument("--netlists", default="build/spice")
    schematic_parser.add_argument("--out", default="build/schematic")
    args = parser.parse_args(argv)

    try:
        if args.command == "build":
            build(args.design, args.out)
        elif args.command == "rules":
            return check_rules(args.gds, args.cell, args.design)
        elif args.command == "schematic":
            return check_schematics(args.design, args.views, args.netlists, args.out)
    except (design_module.DesignError, xschem.ViewError) as error:
        print(f"asaku: {error}", file=sys.stderr)
        return 1
    except match.MatchError as error:
        print(f"asaku: {error}", file=sys.stderr)
        return 2
    except rules.RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
