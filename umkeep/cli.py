"""Command line: umkeep check | cdl | verilog | layout."""

import argparse
import sys
from pathlib import Path

from umkeep import cdl, check, lef, prs, verilog
from umkeep.layout import cell as layout_cell
from umkeep.layout.router import RouteError
from umkeep.layout.shapes import LayoutError


def write_text(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="umkeep")
    commands = parser.add_subparsers(dest="command", required=True)

    checking = commands.add_parser("check", help="rules against behaviour at switch level")
    checking.add_argument("sources", nargs="*", help="cell sources (default: every cell in cells/LIBRARY)")

    for name, text in (("cdl", "CDL schematic"), ("verilog", "Verilog model")):
        view = commands.add_parser(name, help=f"write the {text}")
        view.add_argument("source")
        view.add_argument("-o", "--output", required=True)

    drawing = commands.add_parser("layout", help="write the GDS layout and the LEF abstract")
    drawing.add_argument("source")
    drawing.add_argument("--gds", required=True)
    drawing.add_argument("--lef", required=True)

    arguments = parser.parse_args(argv)
    if arguments.command == "check":
        return check.main(arguments.sources or None)

    try:
        cell = prs.read(arguments.source)
    except (prs.PrsError, OSError) as error:
        print(f"umkeep: {error}", file=sys.stderr)
        return 1

    if arguments.command == "cdl":
        write_text(arguments.output, cdl.write(cell))
    elif arguments.command == "verilog":
        write_text(arguments.output, verilog.write(cell))
    else:
        try:
            layout = layout_cell.generate(cell)
        except (LayoutError, RouteError) as error:
            print(f"umkeep: {error}", file=sys.stderr)
            return 1
        Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
        layout.write(arguments.gds)
        write_text(arguments.lef, lef.write(cell, layout))
    return 0


if __name__ == "__main__":
    sys.exit(main())
