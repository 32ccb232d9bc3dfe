# ============================================================================
# envelope.py    switching time of the extracted switch from its RF envelopes
# ============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from bonpole import lines, waveform

FREQUENCY_HZ     = 39e9
WAVE             = "switching.wave"
ARMS             = ("transmit", "receive")                   # watched at TX and at RX
SMALL_SIGNAL     = {False: "receive.ac", True: "transmit.ac"}  # by TXEN state
WINDOW           = re.compile(r"(?m)^(\.param\b.*\bwindow=)(\S+)")
TRANSIENT_WINDOW = "15n"

# Where the settled envelopes come from
SMALL     = "small-signal"
TRANSIENT = "transient"


@dataclass
class Switching:
    settled: str
    times: dict = field(default_factory=dict)        # (arm, edge): seconds or None
    reasons: dict = field(default_factory=dict)      # (arm, edge): why there is no figure
    levels: dict = field(default_factory=dict)       # (arm, edge): (on, off) envelopes in V
    small: dict = field(default_factory=dict)        # (arm, "on" or "off"): small-signal envelope in V
    steady: dict = field(default_factory=dict)       # (arm, "on" or "off"): last ns of its first state in V


# ----------------------------------------------------------------------------
# Envelopes
# ----------------------------------------------------------------------------

def small_signal(folder, frequency_hz):
    """{(arm, "on" or "off"): envelope} of the ac analysis at each TXEN state."""
    found = {}
    for high, name in SMALL_SIGNAL.items():
        transmit, receive = waveform.read_small_signal(Path(folder) / name, 2, frequency_hz)
        found["transmit", "on" if high else "off"] = transmit
        found["receive", "off" if high else "on"] = receive
    for arm in ARMS:
        if found[arm, "on"] <= 0:
            raise waveform.WaveformError(f"{folder}: the {arm} arm has no small-signal envelope when on")
    return found


def transient_levels(centres, values, before, after, turning_on, what):
    """(on, off, reason) of version A: each state's mean over its last ns, which must hold against the ns before."""
    on_state, off_state = (after, before) if turning_on else (before, after)
    on, on_before = waveform.settled(centres, values, on_state, f"{what}, on state")
    off, off_before = waveform.settled(centres, values, off_state, f"{what}, off state")
    if on <= 0:
        return on, off, "has no on-state envelope"
    for name, last, earlier in (("on", on, on_before), ("off", off, off_before)):
        drift = abs(last - earlier) / on
        if drift > waveform.SETTLE_SPAN:
            return on, off, (f"does not settle in its {name} state: its last ns moves {100 * drift:.2f} % "
                             f"of the on-state envelope against the ns before")
    return on, off, None


def agreement(steady, expected, on):
    """Reason, or None, for the transient before the first edge against the small-signal envelope."""
    gap = abs(steady - expected) / on
    if gap > waveform.SETTLE_SPAN:
        return (f"lies {100 * gap:.2f} % of its on-state envelope from its small-signal envelope "
                f"before the first edge ({1e3 * steady:.3f} against {1e3 * expected:.3f} mV)")
    return None


# ----------------------------------------------------------------------------
# Switching times
# ----------------------------------------------------------------------------

def measure(folder, settled=SMALL, frequency_hz=FREQUENCY_HZ):
    """Switching of both arms across both TXEN edges of the waveform written in folder."""
    folder = Path(folder)
    time, (control, *watched) = waveform.read_wrdata(folder / WAVE, 3)
    states = waveform.states(time, control)
    if len(states) != 3:
        raise waveform.WaveformError(f"{folder / WAVE}: TXEN has {len(states) - 1} edges, not one rising and one falling")

    # The carrier's first cycles, while the lines fill, are no settled envelope
    states[0] = replace(states[0], start=states[0].start + waveform.SKIP_CYCLES / frequency_hz)
    if states[0].stop - states[0].start < waveform.SETTLED_S:
        raise waveform.WaveformError(f"{folder / WAVE}: the carrier runs {states[0].stop * 1e9:.3f} ns before the "
                                     f"first edge, too short for its envelope before the edge")
    found = Switching(settled, small=small_signal(folder, frequency_hz))

    for arm, values in zip(ARMS, watched):
        centres, amplitudes = waveform.envelope(time, values, frequency_hz)
        on_when_high = arm == "transmit"
        for state in states[:2]:
            name = "on" if state.high == on_when_high else "off"
            found.steady[arm, name] = waveform.mean_between(centres, amplitudes, state.stop - waveform.SETTLED_S,
                                                            state.stop, f"{arm} arm, {name} state")
        if settled == SMALL:
            on, off = found.small[arm, "on"], found.small[arm, "off"]
            first = "on" if states[0].high == on_when_high else "off"
            unmatched = agreement(found.steady[arm, first], found.small[arm, first], on)

        for before, after in zip(states, states[1:]):
            edge = "rising" if after.high else "falling"
            turning_on = after.high == on_when_high
            if settled == TRANSIENT:
                on, off, unmatched = transient_levels(centres, amplitudes, before, after, turning_on,
                                                      f"{arm} arm at the {edge} edge")
            found.levels[arm, edge] = (on, off)
            reason = unmatched
            if reason is None and off > waveform.OFF_SHARE * on:
                reason = (f"does not switch: its off-state envelope is {100 * off / on:.1f} % of its on-state "
                          f"envelope, above {100 * waveform.OFF_SHARE:g} %")
            seconds = None
            if reason is None:
                seconds = waveform.switch_time(centres, amplitudes, after.start, after.stop, on, turning_on)
                if seconds is None:
                    share = waveform.ON_SHARE if turning_on else waveform.OFF_SHARE
                    reason = (f"does not cross {100 * share:g} % of its on-state envelope between the edge and "
                              f"{after.stop * 1e9:.3f} ns")
            found.times[arm, edge] = seconds
            if reason is not None:
                found.reasons[arm, edge] = reason
    return found


def report(found):
    """(lines to print, lines for stderr, exit status) of a measurement."""
    printed, told = [], []
    for (arm, edge), seconds in found.times.items():
        if seconds is not None:
            printed.append(f"t_{arm}_{edge}_ns = {seconds * 1e9:.4f}")

    # Envelopes, and how far the transient lies from the ac figures
    gaps = []
    for (arm, state), volts in found.small.items():
        steady = found.steady[arm, state]
        printed.append(f"{state}_{arm}_mv = {volts * 1e3:.4f}")
        printed.append(f"{state}_{arm}_tran_mv = {steady * 1e3:.4f}")
        gaps.append(abs(steady - volts) / found.small[arm, "on"])
    printed.append(f"tran_against_small_pct = {100 * max(gaps):.3f}")
    if found.settled == TRANSIENT:
        gaps = []
        for (arm, edge), (on, off) in found.levels.items():
            printed.append(f"on_{arm}_{edge}_mv = {on * 1e3:.4f}")
            printed.append(f"off_{arm}_{edge}_mv = {off * 1e3:.4f}")
            small_on, small_off = found.small[arm, "on"], found.small[arm, "off"]
            gaps += [abs(on - small_on) / small_on, abs(off - small_off) / small_on]
        printed.append(f"settled_against_small_pct = {100 * max(gaps):.3f}")

    for (arm, edge), reason in found.reasons.items():
        told.append(f"envelope: the {arm} arm at the {edge} edge {reason}")
    if found.reasons:
        told.append("envelope: so no t_switch_ns is printed")
        return printed, told, 1
    printed.append(f"t_switch_ns = {max(found.times.values()) * 1e9:.4f}")
    return printed, told, 0


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def transient_deck(deck, environment):
    """A copy of the deck in the run folder that follows each edge for the settled envelope of version A."""
    text = lines.read_text(deck, "deck")
    if len(WINDOW.findall(text)) != 1:
        raise lines.LinesError(f"{deck}: no single .param window= to lengthen")
    folder = environment.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise lines.LinesError(f"{deck}: SIGNOFF_DIR is not a folder, so the bench runs only under signoff")
    copy = Path(folder) / f"{Path(deck).stem}_settled.spice"
    copy.write_text(WINDOW.sub(lambda found: found[1] + TRANSIENT_WINDOW, text))
    return copy


def main(argv=None):
    parser = argparse.ArgumentParser(prog="envelope")
    parser.add_argument("--deck", required=True, help="switching deck")
    parser.add_argument("--lines", required=True, help="lines file of the layout")
    parser.add_argument("--schematic", required=True, help="xschem netlist of the cell")
    parser.add_argument("--settled", choices=(SMALL, TRANSIENT), default=SMALL,
                        help="settled envelopes from the ac analysis of each state, or from 15 ns transients")
    args = parser.parse_args(argv)

    environment = dict(os.environ)
    try:
        deck = args.deck if args.settled == SMALL else transient_deck(args.deck, environment)
        folder = lines.waveform_run(deck, args.lines, args.schematic, environment)
        found = measure(folder, args.settled)
    except (lines.LinesError, waveform.WaveformError) as error:
        print(f"envelope: {error}", file=sys.stderr)
        return 1

    printed, told, status = report(found)
    for row in printed:
        print(row)
    for row in told:
        print(row, file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
