# ============================================================================
# waveform.py    cycle-by-cycle figures of RF transients
# ============================================================================

import math
from dataclasses import dataclass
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

ON_SHARE    = 0.9
OFF_SHARE   = 0.1
SETTLED_S   = 1e-9      # span of each settled mean
SETTLE_SPAN = 0.01      # of the on-state envelope, between the last two means
EDGE_S      = 50e-12    # TXEN edge, centred on its crossing
MIN_POINTS  = 5         # time points in each carrier cycle


@dataclass(frozen=True)
class State:
    start: float        # TXEN crossing that begins the state, or the start of the waveform
    stop: float         # start of the next edge, or the end of the waveform
    high: bool          # TXEN high


def envelope(time, values, frequency_hz):
    """(centre of each whole cycle, carrier amplitude in it), from a fit of the cycle's own time points.

    A fit of offset and fundamental to the simulator's points is exact for a
    clean carrier, where the cubic resampling of fundamentals() reads one held
    at 8 points a cycle 0.4 % low, a good part of the 1 % that the settled
    envelopes are judged against."""
    period = 1 / frequency_hz
    count = int(math.floor((time[-1] - time[0]) / period + 1e-9))
    if count < 1:
        raise WaveformError(f"the waveform holds no whole cycle of {frequency_hz / 1e9:g} GHz")
    cycle = np.floor((time - time[0]) / period + 1e-9).astype(int)
    inside = cycle < count
    cycle, phase, values = cycle[inside], 2 * np.pi * frequency_hz * (time[inside] - time[0]), values[inside]
    points = np.bincount(cycle, minlength=count)
    if points.min() < MIN_POINTS:
        raise WaveformError(f"a cycle of {frequency_hz / 1e9:g} GHz holds {points.min()} time points, "
                            f"fewer than {MIN_POINTS}")

    basis = np.stack([np.ones_like(phase), np.cos(phase), np.sin(phase)], axis=1)
    normal = np.zeros((count, 3, 3))
    right = np.zeros((count, 3))
    for row in range(3):
        right[:, row] = np.bincount(cycle, basis[:, row] * values, minlength=count)
        for column in range(3):
            normal[:, row, column] = np.bincount(cycle, basis[:, row] * basis[:, column], minlength=count)
    fitted = np.linalg.solve(normal, right[..., None])[..., 0]
    centres = time[0] + period * (np.arange(count) + 0.5)
    return centres, np.hypot(fitted[:, 1], fitted[:, 2])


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


def states(time, control):
    """Each steady TXEN state between its edges, in time order."""
    rising, falling = edges(time, control)
    crossings = sorted([(moment, True) for moment in rising] + [(moment, False) for moment in falling])
    found, start, high = [], float(time[0]), not crossings[0][1]
    for moment, rises in crossings:
        found.append(State(start, moment - EDGE_S / 2, high))
        start, high = moment, rises
    found.append(State(start, float(time[-1]), high))
    return found


def mean_between(centres, values, start, stop, what):
    """Mean envelope of the whole cycles between start and stop."""
    half = 0.5 * (centres[1] - centres[0])
    chosen = values[(centres - half >= start - 1e-15) & (centres + half <= stop + 1e-15)]
    if chosen.size < 4:
        raise WaveformError(f"{what}: {chosen.size} cycles from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, too few")
    return float(chosen.mean())


def settled(centres, values, state, what):
    """(mean over the last SETTLED_S of a state, mean over the SETTLED_S before that, cut at the state's start)."""
    if state.stop - 1.5 * SETTLED_S < state.start:
        raise WaveformError(f"{what}: the state from {state.start * 1e9:.3f} to {state.stop * 1e9:.3f} ns "
                            f"is too short for its settled envelope")
    last = mean_between(centres, values, state.stop - SETTLED_S, state.stop, what)
    before = mean_between(centres, values, max(state.stop - 2 * SETTLED_S, state.start), state.stop - SETTLED_S, what)
    return last, before


def switch_time(centres, values, edge, stop, on, turning_on):
    """Seconds from the TXEN crossing at edge to the envelope reaching 90 % of the on-state envelope (turning
    on) or 10 % of it (turning off), or None where it was there before the edge or gets there after stop."""
    level = (ON_SHARE if turning_on else OFF_SHARE) * on
    reached = (values >= level) if turning_on else (values <= level)
    first = int(np.searchsorted(centres, edge, side="right"))
    if first == 0 or first >= len(centres) or reached[first - 1]:
        return None
    later = np.flatnonzero(reached[first:] & (centres[first:] <= stop))
    if later.size == 0:
        return None
    index = first + int(later[0])
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    moment = centres[index - 1] + share * (centres[index] - centres[index - 1])
    return max(float(moment), edge) - edge


def read_small_signal(path, count, frequency_hz):
    """[magnitude] of count vectors in a one-point ac file that wrdata writes."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    rows = [line.split() for line in text.splitlines() if line.split()]
    if len(rows) != 1:
        raise WaveformError(f"{path}: holds {len(rows)} rows, not the one of a single frequency")
    if len(rows[0]) != 2 * count:
        raise WaveformError(f"{path}: {len(rows[0])} columns, not {2 * count}")
    try:
        values = [float(word) for word in rows[0]]
    except ValueError:
        raise WaveformError(f"{path}: a column does not parse") from None
    if not all(map(math.isfinite, values)):
        raise WaveformError(f"{path}: a value is not finite")
    frequencies, magnitudes = values[0::2], values[1::2]
    if any(abs(frequency - frequency_hz) > 1e-6 * frequency_hz for frequency in frequencies):
        raise WaveformError(f"{path}: taken at {frequencies[0] / 1e9:g} GHz, not {frequency_hz / 1e9:g} GHz")
    if any(magnitude < 0 for magnitude in magnitudes):
        raise WaveformError(f"{path}: a magnitude is negative")
    return magnitudes
