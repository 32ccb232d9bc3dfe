# ============================================================================
# threshold.py    P1dB onset from the off device threshold
# ============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

from bonpole import fit, ngspice, spice

Z0_OHM  = 50.0
MODEL   = "sg13_lv_nmos"
KIT_FET = "nsg13_lv_nmos"       # the PSP instance inside the kit's subcircuit
OFF     = re.compile(r"(?i)^x(\S+_off_[a-z]+)$")
INCLUDE = re.compile(r'(?i)^\.include\s+"?([^"\s]+)"?\s*$')


class ThresholdError(ValueError):
    pass


def onset_dbm(vth_v, z0=Z0_OHM):
    """Available power at TX where half the swing of a matched node reaches vth_v."""
    amplitude = 2 * vth_v
    return 10 * math.log10(amplitude ** 2 / (2 * z0) / 1e-3)


# ----------------------------------------------------------------------------
# Fit deck
# ----------------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise ThresholdError(f"{path}: fit deck is missing, run bonpole fit")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ThresholdError(f"{path}: cannot read the fit deck ({error})") from None


def kit_device(text, cell, path):
    """Instance name of the kit device inside the fit cell, from the netlists the deck includes."""
    for row in text.splitlines():
        found = INCLUDE.match(row.strip())
        if not found:
            continue
        netlist = Path(found[1])
        if not netlist.is_file():
            raise ThresholdError(f"{path}: included netlist {netlist} is missing")
        inside = False
        for _, line in spice.logical_lines(netlist.read_text(), netlist, ThresholdError):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                inside = len(words) > 1 and words[1].casefold() == cell.casefold()
            elif keyword == ".ends":
                inside = False
            elif inside and MODEL in (word.lower() for word in words):
                return words[0].lower()
    raise ThresholdError(f"{path}: no {MODEL} inside a .subckt {cell} of the included netlists")


def placements(text, path):
    """(placement, cell) of every off device that the deck places."""
    found = []
    for row in text.splitlines():
        words = row.split()
        if len(words) < 2:
            continue
        name = OFF.match(words[0])
        if name:
            found.append((name[1].lower(), words[-1]))
    if not found:
        raise ThresholdError(f"{path}: the deck places no off device (X..._off_...)")
    return found


def with_print(text, names, path):
    rows = text.splitlines()
    try:
        start = next(index for index, row in enumerate(rows) if row.strip().lower() == ".control")
        op = next(index for index in range(start, len(rows)) if rows[index].strip().lower() == "op")
    except StopIteration:
        raise ThresholdError(f"{path}: no op inside .control") from None
    prints = [f'echo "vth_{placement} = $&@{device}[vth]"' for placement, device in names]
    return "\n".join(rows[:op + 1] + prints + rows[op + 1:]) + "\n"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def thresholds(deck_path, folder):
    """{placement: threshold in V} of every off device in the fit deck, from its own op."""
    text = read(deck_path)
    devices = {}
    names = []
    for placement, cell in placements(text, deck_path):
        if cell.casefold() not in devices:
            devices[cell.casefold()] = kit_device(text, cell, deck_path)
        names.append((placement, f"n.x{placement}.{devices[cell.casefold()]}.{KIT_FET}"))

    wanted = [f"vth_{placement}" for placement, _ in names]
    try:
        figures = ngspice.run(with_print(text, names, deck_path), folder, wanted=wanted)
    except ngspice.NgspiceError as error:
        raise ThresholdError(f"{deck_path}: {error}") from None

    # A body off ground would move the threshold, so it is held as the fit holds it
    for placement, _ in names:
        body = figures.get(f"body_{placement}")
        if body is None or abs(body) > fit.BODY_LIMIT_V:
            raise ThresholdError(f"{deck_path}: body of {placement} is {body}, not within "
                                 f"{fit.BODY_LIMIT_V * 1e3:g} mV of 0 V")

    found = {placement: figures[f"vth_{placement}"] for placement, _ in names}
    for placement, value in found.items():
        if not 0 < value < 2:
            raise ThresholdError(f"{deck_path}: threshold of {placement} is {value:g} V")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="threshold")
    parser.add_argument("deck", help="fit deck, build/fit/<corner>_<temp>/deck.spice")
    parser.add_argument("--folder", required=True, help="run folder, which must not exist or be empty")
    args = parser.parse_args(argv)

    try:
        found = thresholds(args.deck, Path(args.folder))
    except ThresholdError as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1

    # The lowest threshold gives the earliest onset
    placement = min(found, key=found.get)
    vth = found[placement]
    print(f"placements    = {len(found)}, {min(found.values()):.6f} to {max(found.values()):.6f} V")
    print(f"lowest        = {placement}")
    print(f"vth_v         = {vth:.6f}")
    print(f"onset_tx_v    = {2 * vth:.6f}")
    print(f"ip1db_est_dbm = {onset_dbm(vth):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
