# ============================================================================
# reduction.py    sparam figures of the full and reduced extraction
# ============================================================================

import argparse
import math
import sys

from bonpole import lines, ngspice, tomlfile

CELL        = "tr_switch"
REDUCED     = "* reduced by kpex's netlist reduce"
FOLDER_MARK = "reduction-folder"

# Figure, allowed difference in dB, and the row that also holds the full figure
FIGURES = (
    ("il_tx_db",     0.01, "insertion_loss_tx"),
    ("il_rx_db",     0.01, "insertion_loss_rx"),
    ("iso_tx_rx_db", 0.1,  None),
    ("rl_tx_db",     0.1,  None),
    ("rl_rx_db",     0.1,  None),
)


class ReductionError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def check_netlist(path, reduced):
    """Refuse a netlist that is missing, garbled, or on the wrong side of the reduction."""
    what = "reduced" if reduced else "full"
    try:
        text = lines.read_text(path, f"{what} netlist")
        lines.Netlist(text, CELL, path)
    except lines.LinesError as error:
        raise ReductionError(f"the {what} netlist {path} cannot serve: {error}") from None
    noted = any(row.startswith(REDUCED) for row in text.splitlines()[:5])
    if noted != reduced:
        raise ReductionError(f"the {what} netlist {path} {'lacks' if reduced else 'has'} the line '{REDUCED}'")


def maxima(path):
    """{row: max} of the insertion loss rows of the limits file."""
    table = tomlfile.read(path, ReductionError)
    found = {}
    for _, _, row in FIGURES:
        if row is None:
            continue
        entries = [entry for entry in table.get("spec", []) if isinstance(entry, dict) and entry.get("name") == row]
        if len(entries) != 1:
            raise ReductionError(f"{path}: {len(entries)} [[spec]] rows named {row}, not one")
        value = entries[0].get("max")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReductionError(f"{path}: row {row} has no max as a number ({value!r})")
        found[row] = float(value)
    return found


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(full, reduced, limits):
    """Lines for every figure that the reduction moves too far, and every full loss past its row."""
    misses = []
    for name, allowed, row in FIGURES:
        for side, figures in (("full", full), ("reduced", reduced)):
            if name not in figures:
                raise ReductionError(f"the {side} netlist's run printed no {name}")
        moved = reduced[name] - full[name]
        if abs(moved) > allowed:
            misses.append(f"{name} moves from {full[name]:.4f} to {reduced[name]:.4f} dB, "
                          f"more than {allowed:g} dB")
        if row is not None and full[name] > limits[row]:
            misses.append(f"the full netlist's {name} of {full[name]:.4f} dB is past the {row} limit of {limits[row]:g} dB")
    return misses


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def figures(deck, netlist, lines_file, schematic, model, corner, temp, folder):
    folder.mkdir()
    environment = lines.own_environment(folder, netlist, corner, temp, model)
    result = lines.bench(deck, lines_file, schematic, environment)
    if result.withheld:
        raise ReductionError(f"{netlist}: {result.withheld} (see {result.log})")
    return {name: float(value) for name, value in result.values}


def run(full, reduced, deck, lines_file, schematic, model, limits, corner, temp, folder):
    """(full figures, reduced figures, misses) at one corner and temperature."""
    check_netlist(full, False)
    check_netlist(reduced, True)
    bounds = maxima(limits)
    try:
        where = ngspice.point(limits, corner, temp)
    except ngspice.NgspiceError as error:
        raise ReductionError(str(error)) from None
    folder = lines.run_folder(folder, FOLDER_MARK, "benches/sparam/reduction.py")
    sides = [figures(deck, netlist, lines_file, schematic, model, where, temp, folder / side)
             for side, netlist in (("full", full), ("reduced", reduced))]
    return (*sides, compare(*sides, bounds))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reduction")
    parser.add_argument("--full", required=True, help="extraction as kpex wrote it")
    parser.add_argument("--reduced", required=True, help="its reduction")
    parser.add_argument("--deck", required=True, help="xschem sparam testbench")
    parser.add_argument("--lines", required=True, help="lines file of the layout")
    parser.add_argument("--schematic", required=True, help="xschem netlist of the cell")
    parser.add_argument("--model", required=True, help="inductor2 library")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", default=125.0, type=float)
    parser.add_argument("--folder", required=True, help="run folder, emptied first")
    args = parser.parse_args(argv)

    try:
        full, reduced, misses = run(args.full, args.reduced, args.deck, args.lines, args.schematic, args.model,
                                    args.limits, args.corner, args.temp, args.folder)
    except (ReductionError, lines.LinesError) as error:
        print(f"reduction: {error}", file=sys.stderr)
        return 1

    print(f"{'figure':14} {'full':>10} {'reduced':>10} {'moved':>8}")
    for name, _, _ in FIGURES:
        print(f"{name:14} {full[name]:10.4f} {reduced[name]:10.4f} {reduced[name] - full[name]:8.4f}")
    for line in misses:
        print(f"reduction: {line}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
