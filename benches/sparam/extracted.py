# ============================================================================
# extracted.py    sparam bench on the extracted switch with its lines
# ============================================================================

import argparse
import os
import sys

from bonpole import lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="extracted")
    parser.add_argument("--deck", required=True, help="xschem testbench")
    parser.add_argument("--lines", required=True, help="lines file of the layout")
    parser.add_argument("--schematic", required=True, help="xschem netlist of the cell")
    parser.add_argument("--leave-out", action="append", default=[], metavar="NAME", help="line left out")
    args = parser.parse_args(argv)
    try:
        result = lines.bench(args.deck, args.lines, args.schematic, os.environ, args.leave_out)
    except lines.LinesError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1

    for name, value in result.values:
        print(f"{name} = {value}")
    if result.withheld:
        print(result.withheld)
        print(f"extracted: {result.withheld} (see {result.log})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
