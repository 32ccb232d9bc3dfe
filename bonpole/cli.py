# ============================================================================
# cli.py    the bonpole command
# ============================================================================

import argparse
import resource
import sys
from pathlib import Path

from bonpole import fit, wiring
from bonpole.annotate import AnnotateError, annotate_switch_fet
from bonpole.ngspice import NgspiceError
from bonpole.sizes import SizeError
from bonpole.tomlfile import TomlError


def run_fit(args):
    netlists = [Path(args.netlists) / f"{Path(size_file).stem}.spice" for size_file in args.sizes]
    cells, points = fit.fit_all(args.limits, args.sizes, netlists, args.runs, args.jobs)
    fit.write(args.output, cells, points, args.limits)
    used = sum(usage.ru_utime + usage.ru_stime for usage in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))
    print(f"bonpole: fitted {len(points)} points at {', '.join(f'{cell.width_um:g}' for cell in cells)} um "
          f"into {args.output}, {used:.1f} core-seconds")


def run_wiring(args):
    entries = wiring.measure_all(args.cells, args.limits, args.schematics, args.extracted, args.runs, args.points, args.jobs)
    wiring.write(args.output, entries, args.limits)
    print(wiring.table(entries))
    print(f"bonpole: wiring of {len(entries)} cell points into {args.output}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bonpole")
    commands = parser.add_subparsers(dest="command", required=True)

    annotate = commands.add_parser("annotate", help="write sizes into a copy of a schematic")
    annotate.add_argument("schematic")
    annotate.add_argument("sizes")
    annotate.add_argument("output")

    fitting = commands.add_parser("fit", help="fit the switch device at every corner and temperature")
    fitting.add_argument("sizes", nargs="+", help="size files of the fitted widths, named after their cells")
    fitting.add_argument("--limits", required=True, help="locked limits file that gives corners and temperatures")
    fitting.add_argument("--netlists", required=True, help="folder of the cells' netlists")
    fitting.add_argument("--runs", required=True, help="folder for the ngspice runs, emptied first")
    fitting.add_argument("--output", required=True)
    fitting.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the usable cores)")

    measuring = commands.add_parser("wiring", help="extracted switch cells against their schematics")
    measuring.add_argument("cells", nargs="+")
    measuring.add_argument("--limits", required=True, help="locked limits file that gives the corners")
    measuring.add_argument("--schematics", required=True, help="folder of the schematic netlists")
    measuring.add_argument("--extracted", required=True, help="folder of the extracted netlists")
    measuring.add_argument("--runs", required=True, help="folder for the ngspice runs, each cell's folder emptied first")
    measuring.add_argument("--output", required=True)
    measuring.add_argument("--points", nargs="+", default=list(wiring.POINTS), metavar="CORNER:TEMP",
                           help=f"corners and temperatures (default: {' '.join(wiring.POINTS)})")
    measuring.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the usable cores)")
    args = parser.parse_args(argv)

    try:
        if args.command == "annotate":
            annotate_switch_fet(args.schematic, args.sizes, args.output)
        elif args.command == "fit":
            run_fit(args)
        elif args.command == "wiring":
            run_wiring(args)
    except (AnnotateError, SizeError, NgspiceError, fit.FitError, wiring.WiringError, TomlError, OSError) as error:
        print(f"bonpole: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
