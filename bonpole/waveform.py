# ============================================================================
# waveform.py    cycle-by-cycle figures of RF transients
# ============================================================================

import math
from pathlib import Path

import numpy as np

Z0_OHM        = 50.0
SAMPLES       = 32       # per carrier cycle, for the fundamental of each cycle
SMALL_CYCLES  = 8        # cycles at the start of a ramp that give the small-signal gain
SKIP_CYCLES   = 4        # cycles left out first, while the source starts


class WaveformError(ValueError):
    pass


# ----------------------------------------------------------------------------
# ngspice wrdata
# ----------------------------------------------------------------------------

def read_wrdata(path, count):
    """(time, [values]) of a wrdata file of count vectors on one time scale."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise WaveformError(f"{path}:{number}: {len(words)} columns, not {2 * count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: a column does not parse") from None
        if not all(map(math.isfinite, values)):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: holds {len(rows)} rows, too few for a waveform")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, None]):
        raise WaveformError(f"{path}: the vectors are not on one time scale")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not rise")
    return time, [table[:, 2 * index + 1] for index in range(count)]


# ----------------------------------------------------------------------------
# Fundamental of each cycle
# ----------------------------------------------------------------------------

def resample(points, time, values):
    """Cubic Hermite interpolation on the simulator's own time points.

    Linear interpolation of a carrier held at 8 points a cycle reads its
    amplitude 0.35 dB low; the cubic reads it within 0.03 dB."""
    slope = np.gradient(values, time)
    index = np.clip(np.searchsorted(time, points) - 1, 0, len(time) - 2)
    step = time[index + 1] - time[index]
    s = (points - time[index]) / step
    return ((2 * s**3 - 3 * s**2 + 1) * values[index] + (s**3 - 2 * s**2 + s) * step * slope[index]
            + (-2 * s**3 + 3 * s**2) * values[index + 1] + (s**3 - s**2) * step * slope[index + 1])


def fundamentals(time, values, frequency_hz, start=None):
    """(start of each whole cycle, complex amplitude of the carrier in it), from start or the first sample."""
    period = 1 / frequency_hz
    first = time[0] if start is None else start
    count = int(math.floor((time[-1] - first) / period + 1e-9))
    if count < 1:
        raise WaveformError(f"the waveform holds no whole cycle of {frequency_hz / 1e9:g} GHz")
    phase = np.exp(-2j * np.pi * np.arange(SAMPLES) / SAMPLES)
    starts = first + period * np.arange(count)
    grid = starts[:, None] + period * np.arange(SAMPLES)[None, :] / SAMPLES
    sampled = resample(grid.ravel(), time, values).reshape(grid.shape)
    return starts, 2 / SAMPLES * sampled @ phase


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def ramp_gain(time, source, output, frequency_hz, z0=Z0_OHM):
    """(available power at the input in dBm, transducer gain in dB) of each cycle of a ramp.

    source is the open-circuit voltage behind z0, output the voltage across a z0 load."""
    starts, driven = fundamentals(time, source, frequency_hz)
    _, delivered = fundamentals(time, output, frequency_hz)
    available = np.abs(driven) ** 2 / (8 * z0)
    if np.any(available <= 0):
        raise WaveformError("the source has no carrier in some cycle")
    power_out = np.abs(delivered) ** 2 / (2 * z0)
    if np.any(power_out <= 0):
        raise WaveformError("the output has no carrier in some cycle")
    return starts, 10 * np.log10(available / 1e-3), 10 * np.log10(power_out / available)


def compression_dbm(available_dbm, gain_db, drop_db=1.0):
    """Available input power where the gain has fallen drop_db below its small-signal value, or None
    where the ramp ends first. The small-signal gain is the mean of the first cycles after the start."""
    available_dbm, gain_db = np.asarray(available_dbm, float), np.asarray(gain_db, float)
    if available_dbm.shape != gain_db.shape or available_dbm.size < SKIP_CYCLES + SMALL_CYCLES + 1:
        raise WaveformError(f"a ramp of {available_dbm.size} cycles is too short for its small-signal gain")
    if np.any(np.diff(available_dbm[SKIP_CYCLES:]) <= 0):
        raise WaveformError("the available power does not rise over the ramp")
    small = float(np.mean(gain_db[SKIP_CYCLES:SKIP_CYCLES + SMALL_CYCLES]))
    floor = small - drop_db
    for index in range(SKIP_CYCLES + SMALL_CYCLES, available_dbm.size):
        if gain_db[index] <= floor:
            before = index - 1
            if gain_db[before] <= floor:
                return float(available_dbm[index]), small
            share = (gain_db[before] - floor) / (gain_db[before] - gain_db[index])
            return float(available_dbm[before] + share * (available_dbm[index] - available_dbm[before])), small
    return None, small


# ----------------------------------------------------------------------------
# Switching
# ----------------------------------------------------------------------------

WINDOW_S       = 15e-9     # watched after each edge
SETTLED_S      = 1e-9      # end of the window over which the envelope must hold
BEFORE_S       = 0.4e-9    # before an edge, where the on-state envelope is taken
SETTLE_SPAN    = 0.01      # of the on-state envelope
ON_SHARE       = 0.9
OFF_SHARE      = 0.1


def envelope(time, values, frequency_hz):
    """(centre of each whole cycle, carrier amplitude in it)."""
    starts, amplitudes = fundamentals(time, values, frequency_hz)
    return starts + 0.5 / frequency_hz, np.abs(amplitudes)


def edges(time, control):
    """(rising, falling) times where the control crosses half its swing."""
    level = (control.min() + control.max()) / 2
    if control.max() - control.min() <= 0:
        raise WaveformError("the control never switches")
    above = control >= level
    rising, falling = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        share = (level - control[index]) / (control[index + 1] - control[index])
        moment = time[index] + share * (time[index + 1] - time[index])
        (rising if above[index + 1] else falling).append(float(moment))
    return rising, falling


def _level(centres, values, start, stop, scale, what):
    chosen = values[(centres >= start) & (centres <= stop)]
    if chosen.size < 4:
        raise WaveformError(f"{what}: {chosen.size} cycles from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, too few")
    span = float(chosen.max() - chosen.min())
    scale = float(chosen.mean()) if scale is None else scale
    return float(chosen.mean()), span <= SETTLE_SPAN * scale


def _first(centres, values, after, level, rising):
    """Time after an edge where the envelope first reaches a level, between cycle centres."""
    for index in range(1, len(centres)):
        if centres[index] <= after:
            continue
        now, before = values[index], values[index - 1]
        if (now >= level) if rising else (now <= level):
            if centres[index - 1] < after or before == now:
                return float(centres[index])
            share = (level - before) / (now - before)
            return float(centres[index - 1] + share * (centres[index] - centres[index - 1]))
    return None


def switch_time(centres, values, edge, turning_on, window=WINDOW_S):
    """Seconds from an edge to 90 % of the settled envelope (turning on) or to 10 % of the envelope before it
    (turning off), or None where the envelope does not settle inside the window or never gets there."""
    end = edge + window
    if centres[-1] + (centres[1] - centres[0]) < end:
        raise WaveformError(f"the waveform ends at {centres[-1] * 1e9:.3f} ns, inside the window of the edge "
                            f"at {edge * 1e9:.3f} ns")
    if turning_on:
        on, settled = _level(centres, values, end - SETTLED_S, end, None, "settled envelope")
        if not settled:
            return None
        found = _first(centres, values, edge, ON_SHARE * on, True)
    else:
        on, held = _level(centres, values, edge - BEFORE_S, edge, None, "envelope before the edge")
        if not held:
            return None
        final, settled = _level(centres, values, end - SETTLED_S, end, on, "settled envelope")
        if not settled or final > OFF_SHARE * on:
            return None
        found = _first(centres, values, edge, OFF_SHARE * on, False)
    return None if found is None or found > end else found - edge
