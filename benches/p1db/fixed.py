# ============================================================================
# fixed.py    input P1dB from carriers of fixed level, for the ramp's check
# ============================================================================

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bonpole import lines, ngspice, waveform

ROOT         = Path(__file__).resolve().parents[2]
DECK         = ROOT / "benches" / "p1db" / "fixed.spice"
MODEL        = ROOT / "models" / "inductor2.lib"
FREQUENCY_HZ = 39e9
READ_S       = 1e-9       # the last ns gives the figure
HOLD_DB      = 0.02       # against the ns before it


def gain(wave, frequency_hz=FREQUENCY_HZ):
    """(available power in dBm, transducer gain in dB) over the last ns, which must hold against the ns before."""
    time, (drive, output) = waveform.read_wrdata(wave, 2)
    found = []
    for start in (time[-1] - 2 * READ_S, time[-1] - READ_S):
        _, driven = waveform.fundamentals(time, drive, frequency_hz, start=start)
        _, delivered = waveform.fundamentals(time, output, frequency_hz, start=start)
        available = np.mean(np.abs(driven) ** 2) / (8 * waveform.Z0_OHM)
        found.append((10 * np.log10(available / 1e-3),
                      10 * np.log10(np.mean(np.abs(delivered) ** 2) / (2 * waveform.Z0_OHM) / available)))
    if abs(found[1][1] - found[0][1]) > HOLD_DB:
        raise waveform.WaveformError(f"{wave}: the gain moves {found[1][1] - found[0][1]:+.3f} dB over the last ns")
    return found[1]


def compression_dbm(levels, drop_db=1.0):
    """Available power where the gain lies drop_db below that of the lowest level, between levels, or None."""
    levels = sorted(levels)
    floor = levels[0][1] - drop_db
    for (power_a, gain_a), (power_b, gain_b) in zip(levels, levels[1:]):
        if gain_b <= floor:
            return power_a + (gain_a - floor) / (gain_a - gain_b) * (power_b - power_a)
    return None


def run(level, corner, temp, netlist, lines_file, schematic, folder):
    folder.mkdir(parents=True)
    deck = folder / "fixed.spice"
    deck.write_text(DECK.read_text().replace("@LEVEL_DBM@", f"{level:g}"))
    environment = lines.own_environment(folder, netlist, corner, temp, MODEL)
    return gain(lines.waveform_run(deck, lines_file, schematic, environment) / "fixed.wave")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fixed")
    parser.add_argument("--netlist", required=True, help="extracted netlist of the switch")
    parser.add_argument("--lines", required=True, help="lines file of the layout")
    parser.add_argument("--schematic", required=True, help="xschem netlist of the cell")
    parser.add_argument("--limits", required=True, help="limits file that gives the corners")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--levels", type=float, nargs="+", required=True, help="available power in dBm")
    parser.add_argument("--folder", required=True, help="run folder, which must not exist")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    try:
        corners, _ = ngspice.read_limits(args.limits)
        corner = next((corner for corner in corners if corner.name == args.corner), None)
        if corner is None:
            raise waveform.WaveformError(f"{args.limits}: no corner {args.corner}")
        if folder.exists():
            raise waveform.WaveformError(f"{folder} exists; give a new run folder")
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = [pool.submit(run, level, corner, args.temp, args.netlist, args.lines, args.schematic,
                                folder / f"level_{level:g}") for level in args.levels]
            levels = [job.result() for job in jobs]
    except (lines.LinesError, waveform.WaveformError, ngspice.NgspiceError) as error:
        print(f"fixed: {error}", file=sys.stderr)
        return 1

    for (available, found), level in zip(levels, args.levels):
        print(f"level {level:g} dBm: {available:.3f} dBm available, gain {found:.4f} dB")
    found = compression_dbm(levels)
    if found is None:
        print("fixed: the gain never fell by 1 dB over the levels, so no figure is printed", file=sys.stderr)
        return 1
    print(f"ip1db_fixed_dbm = {found:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
