# ============================================================================
# cli.py    the bonpole command
# ============================================================================

import argparse
import sys

from bonpole.annotate import AnnotateError, annotate_switch_fet
from bonpole.sizes import SizeError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bonpole")
    commands = parser.add_subparsers(dest="command", required=True)
    annotate = commands.add_parser("annotate", help="write sizes into a copy of a schematic")
    annotate.add_argument("schematic")
    annotate.add_argument("sizes")
    annotate.add_argument("output")
    args = parser.parse_args(argv)

    try:
        if args.command == "annotate":
            annotate_switch_fet(args.schematic, args.sizes, args.output)
    except (AnnotateError, SizeError, OSError) as error:
        print(f"bonpole: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
