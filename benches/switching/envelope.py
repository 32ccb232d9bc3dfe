# ============================================================================
# envelope.py    switching time of the extracted switch from its RF envelopes
# ============================================================================

import argparse
import os
import sys

from bonpole import lines, waveform

FREQUENCY_HZ = 39e9
WAVE         = "switching.wave"


def measure(wave, frequency_hz=FREQUENCY_HZ):
    """{(arm, edge): seconds or None} of both arms across the rising and the falling TXEN edge."""
    time, (control, transmit, receive) = waveform.read_wrdata(wave, 3)
    rising, falling = waveform.edges(time, control)
    if len(rising) != 1 or len(falling) != 1:
        raise waveform.WaveformError(f"{wave}: TXEN has {len(rising)} rising and {len(falling)} falling edges, "
                                     "not one of each")
    found = {}
    for arm, values in (("transmit", transmit), ("receive", receive)):
        centres, amplitudes = waveform.envelope(time, values, frequency_hz)
        for edge, moment in (("rising", rising[0]), ("falling", falling[0])):
            turning_on = (arm == "transmit") == (edge == "rising")
            found[arm, edge] = waveform.switch_time(centres, amplitudes, moment, turning_on)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="envelope")
    parser.add_argument("--deck", required=True, help="switching deck")
    parser.add_argument("--lines", required=True, help="lines file of the layout")
    parser.add_argument("--schematic", required=True, help="xschem netlist of the cell")
    args = parser.parse_args(argv)

    try:
        folder = lines.waveform_run(args.deck, args.lines, args.schematic, dict(os.environ))
        found = measure(folder / WAVE)
    except (lines.LinesError, waveform.WaveformError) as error:
        print(f"envelope: {error}", file=sys.stderr)
        return 1

    for (arm, edge), seconds in found.items():
        if seconds is not None:
            print(f"t_{arm}_{edge}_ns = {seconds * 1e9:.4f}")
    unsettled = [f"{arm} arm at the {edge} edge" for (arm, edge), seconds in found.items() if seconds is None]
    if unsettled:
        print(f"envelope: the envelope does not settle inside the window for the {', '.join(unsettled)}, "
              "so no figure is printed", file=sys.stderr)
        return 1
    print(f"t_switch_ns = {max(found.values()) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
