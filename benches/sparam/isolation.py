# ============================================================================
# isolation.py    transmit isolation of the switch as drawn
# ============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass

from bonpole import lines, ngspice, tomlfile

ROW         = "isolation_tx"
BENCH       = "sparam"
FIGURE      = "iso_tx_rx_db"
FOLDER_MARK = "isolation-folder"
BELOW       = "is below the isolation_tx limit"

# Header line that extract/pex.py --as-drawn writes
AS_DRAWN = re.compile(r"(?m)^\* as drawn, kpex LVS (match|mismatch)\s*$")


class IsolationError(Exception):
    pass


# ----------------------------------------------------------------------------
# Limit and point
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Limit:
    row: str
    figure: str
    minimum: float
    unit: str


def read_limit(path, row=ROW):
    table = tomlfile.read(path, IsolationError)
    found = [entry for entry in table.get("spec", []) if isinstance(entry, dict) and entry.get("name") == row]
    if len(found) != 1:
        raise IsolationError(f"{path}: {len(found)} [[spec]] rows named {row}, not one")
    entry = found[0]
    if entry.get("figure") != f"{BENCH}.{FIGURE}":
        raise IsolationError(f"{path}: row {row} judges {entry.get('figure')!r}, not {BENCH}.{FIGURE}")
    minimum = entry.get("min")
    if isinstance(minimum, bool) or not isinstance(minimum, (int, float)) or not math.isfinite(minimum):
        raise IsolationError(f"{path}: row {row} has no min as a number ({minimum!r})")
    if entry.get("unit") != "dB":
        raise IsolationError(f"{path}: row {row} is in {entry.get('unit')!r}, not dB")
    return Limit(row, FIGURE, float(minimum), "dB")


def read_point(path, name, temp):
    try:
        return ngspice.point(path, name, temp)
    except ngspice.NgspiceError as error:
        raise IsolationError(str(error)) from None


# ----------------------------------------------------------------------------
# Extraction as drawn
# ----------------------------------------------------------------------------

def lvs_note(netlist):
    """The plain note on whether the extracted layout matched its schematic."""
    text = lines.read_text(netlist, "netlist")
    found = AS_DRAWN.findall(text)
    if len(found) != 1:
        raise IsolationError(f"{netlist}: no '* as drawn, kpex LVS' line, so it is no extraction of extract/pex.py --as-drawn")
    if found[0] == "match":
        return "the layout matches its schematic in kpex's LVS"
    return "the layout does not match its schematic in kpex's LVS, so it is simulated as drawn"


# ----------------------------------------------------------------------------
# Bench run and verdict
# ----------------------------------------------------------------------------

def simulate(deck, netlist, lines_file, schematic, model, corner, temp, folder):
    """The sparam bench's result on the netlist with its lines, at one corner and temperature."""
    folder = lines.run_folder(folder, FOLDER_MARK, "benches/sparam/isolation.py")
    environment = lines.own_environment(folder, netlist, corner, temp, model)
    return lines.bench(deck, lines_file, schematic, environment)


def verdict(result, limit, point):
    """(met, line) of the isolation figure of a bench result; a figure that is not there fails."""
    if result.withheld:
        raise IsolationError(f"{result.withheld} (see {result.log}), so the isolation is not known")
    values = dict(result.values)
    if limit.figure not in values:
        raise IsolationError(f"ngspice printed no {limit.figure} (see {result.log})")
    try:
        value = float(values[limit.figure])
    except ValueError:
        raise IsolationError(f"{limit.figure} = {values[limit.figure]} does not parse (see {result.log})") from None
    if not math.isfinite(value):
        raise IsolationError(f"{limit.figure} is {values[limit.figure]} (see {result.log})")

    figure = f"{limit.figure} = {value:.3f} {limit.unit} at {point}"
    if value < limit.minimum:
        return False, f"{figure} {BELOW} of {limit.minimum:g} {limit.unit}"
    return True, f"{figure} meets the {limit.row} limit of {limit.minimum:g} {limit.unit}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="isolation")
    parser.add_argument("--netlist", required=True, help="extraction of extract/pex.py --as-drawn")
    parser.add_argument("--deck", required=True, help="xschem sparam testbench")
    parser.add_argument("--lines", required=True, help="lines file of the layout")
    parser.add_argument("--schematic", required=True, help="xschem netlist of the cell")
    parser.add_argument("--model", required=True, help="inductor2 library")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", required=True, type=float)
    parser.add_argument("--folder", required=True, help="run folder, emptied first")
    args = parser.parse_args(argv)

    try:
        limit = read_limit(args.limits)
        corner = read_point(args.limits, args.corner, args.temp)
        print(f"isolation: {lvs_note(args.netlist)}", flush=True)
        result = simulate(args.deck, args.netlist, args.lines, args.schematic, args.model, corner, args.temp, args.folder)
        met, line = verdict(result, limit, f"{corner.name} and {args.temp:g} C")
    except (IsolationError, lines.LinesError) as error:
        print(f"isolation: cannot judge the isolation: {error}", file=sys.stderr)
        return 1

    print(f"isolation: {line}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
