# ============================================================================
# ramp.py    input P1dB of the extracted switch from one ramp
# ============================================================================

import argparse
import os
import sys

from bonpole import lines, waveform

FREQUENCY_HZ = 39e9
WAVE         = "p1db.wave"


def measure(wave, frequency_hz=FREQUENCY_HZ):
    """(ip1db_dbm or None, small-signal gain in dB, last available power in dBm) of a ramp's waveform."""
    time, (drive, output) = waveform.read_wrdata(wave, 2)
    _, available, gain = waveform.ramp_gain(time, drive, output, frequency_hz)
    found, small = waveform.compression_dbm(available, gain)
    return found, small, float(available[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ramp")
    parser.add_argument("--deck", required=True, help="p1db deck")
    parser.add_argument("--lines", required=True, help="lines file of the layout")
    parser.add_argument("--schematic", required=True, help="xschem netlist of the cell")
    args = parser.parse_args(argv)

    try:
        folder = lines.waveform_run(args.deck, args.lines, args.schematic, dict(os.environ))
        found, small, last = measure(folder / WAVE)
    except (lines.LinesError, waveform.WaveformError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1

    print(f"small_gain_db = {small:.4f}")
    if found is None:
        print(f"ramp: the ramp ended at {last:.2f} dBm before the gain fell by 1 dB, so no figure is printed",
              file=sys.stderr)
        return 1
    print(f"ip1db_dbm = {found:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
