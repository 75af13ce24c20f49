# ==============================================================================
# lustick/charlib/__main__.py : characterise, then write Liberty and Verilog
# ==============================================================================

import argparse
import sys
import time
from pathlib import Path

from . import cells, characterise, liberty, ngspice, verilog
from .read import ReadError

LIMITS = "signoff/lustick.limits.toml"


def command_characterise(args):
    corners = ngspice.read_corners(args.limits)
    if args.corner:
        known = {corner.name: corner for corner in corners}
        unknown = [name for name in args.corner if name not in known]
        if unknown:
            raise characterise.CharacteriseError(f"no corner {', '.join(unknown)} in {args.limits}")
        corners = [known[name] for name in args.corner]
    for name in args.cells:
        cell = cells.load(name, args.root)
        start = time.monotonic()
        characterise.characterise(cell, corners, args.output, args.root, args.jobs)
        print(f"lustick.charlib: {name} at {len(corners)} corners in {time.monotonic() - start:.1f} s")


def command_corners(args):
    for corner in ngspice.read_corners(args.limits):
        print(corner.name)


def command_liberty(args):
    liberty.write_all(args.records, args.output, args.limits)


def command_verilog(args):
    verilog.write_all(args.liberty, args.output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lustick.charlib")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterise", help="run ngspice on the extracted cells")
    run.add_argument("cells", nargs="+")
    run.add_argument("-o", "--output", required=True, help="folder of run folders and records")
    run.add_argument("--corner", action="append", help="one corner; default every corner")
    run.add_argument("--limits", default=LIMITS)
    run.add_argument("--root", default=".")
    run.add_argument("-j", "--jobs", type=int)
    run.set_defaults(function=command_characterise)

    listing = commands.add_parser("corners", help="the corner names of the limits file")
    listing.add_argument("--limits", default=LIMITS)
    listing.set_defaults(function=command_corners)

    lib = commands.add_parser("liberty", help="one Liberty file a corner from the records")
    lib.add_argument("records", nargs="+", help="CELL/CORNER.json files")
    lib.add_argument("-o", "--output", required=True, help="folder of .lib files")
    lib.add_argument("--limits", default=LIMITS)
    lib.set_defaults(function=command_liberty)

    model = commands.add_parser("verilog", help="behavioural models timed from one Liberty file")
    model.add_argument("liberty")
    model.add_argument("-o", "--output", required=True, help="folder of .v files")
    model.set_defaults(function=command_verilog)

    args = parser.parse_args(argv)
    try:
        args.function(args)
    except (cells.CellError, characterise.CharacteriseError, ReadError, ngspice.RunError,
            liberty.LibertyError, verilog.VerilogError, OSError, ValueError) as error:
        print(f"lustick.charlib: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
