# ============================================================================
# test_waveform.py    cycle figures of RF transients
# ============================================================================

import math

import numpy as np
import pytest

from bonpole import waveform
from bonpole.waveform import WaveformError

FREQUENCY = 39e9
PERIOD    = 1 / FREQUENCY


def uneven_time(cycles, seed=1):
    """Simulator-like time points, 8 to 11 a cycle."""
    steps = np.random.default_rng(seed).uniform(PERIOD / 11, PERIOD / 8, int(cycles * 11))
    return np.concatenate([[0.0], np.cumsum(steps)])


def write(path, time, *vectors):
    rows = ["  ".join(f"{value:.9e}" for pair in zip([time] * len(vectors), vectors) for value in (pair[0][index], pair[1][index]))
            for index in range(len(time))]
    path.write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# wrdata
# ----------------------------------------------------------------------------

def test_wrdata_read(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    write(tmp_path / "wave", time, np.sin(time * 1e10), np.cos(time * 1e10))
    found, (first, second) = waveform.read_wrdata(tmp_path / "wave", 2)
    assert found == pytest.approx(time, rel=1e-6, abs=0) and second == pytest.approx(np.cos(time * 1e10), abs=1e-8)


@pytest.mark.parametrize("text, message", [
    ("0 1 0 2\n1e-12 1 1e-12\n", "3 columns, not 4"),
    ("0 1 0 2\n1e-12 1 1e-12 x\n", "does not parse"),
    ("0 1 0 2\n1e-12 nan 1e-12 2\n", "not finite"),
    ("0 1 0 2\n", "too few"),
    ("0 1 0 2\n1e-12 1 2e-12 2\n", "not on one time scale"),
    ("0 1 0 2\n0 1 0 2\n", "time does not rise"),
], ids=["columns", "garbled", "nan", "short", "scales", "time"])
def test_bad_wrdata_fails(tmp_path, text, message):
    (tmp_path / "wave").write_text(text)
    with pytest.raises(WaveformError, match=message):
        waveform.read_wrdata(tmp_path / "wave", 2)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        waveform.read_wrdata(tmp_path / "absent", 2)


# ----------------------------------------------------------------------------
# Fundamental
# ----------------------------------------------------------------------------

def test_fundamental_of_uneven_samples():
    time = uneven_time(40)
    _, amplitudes = waveform.fundamentals(time, 0.7 * np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY)
    assert 20 * np.log10(np.abs(amplitudes).mean() / 0.7) == pytest.approx(0, abs=0.03)


def test_harmonic_left_out():
    time = uneven_time(40)
    carrier = np.sin(2 * np.pi * FREQUENCY * time) + 0.3 * np.sin(2 * np.pi * 3 * FREQUENCY * time)
    _, amplitudes = waveform.fundamentals(time, carrier, FREQUENCY)
    assert np.abs(amplitudes).mean() == pytest.approx(1.0, abs=0.01)


def test_no_whole_cycle_fails():
    time = np.linspace(0, 0.5 * PERIOD, 10)
    with pytest.raises(WaveformError, match="no whole cycle"):
        waveform.fundamentals(time, np.sin(time), FREQUENCY)


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def test_ramp_gain_by_hand():
    # 0.5 of the open-circuit voltage across a matched load is 0 dB; 2 dB of loss below that
    time = uneven_time(60)
    source = 0.632 * np.sin(2 * np.pi * FREQUENCY * time)
    _, available, gain = waveform.ramp_gain(time, source, 0.5 * 10 ** (-2 / 20) * source, FREQUENCY)
    assert available.mean() == pytest.approx(10 * math.log10(0.632**2 / 400 / 1e-3), abs=0.05)
    assert gain.mean() == pytest.approx(-2.0, abs=0.01)


def curve(drop):
    """A ramp from 0 to 20 dBm whose gain holds at -2 dB and then falls by drop dB towards its end."""
    available = np.linspace(0, 20, 200)
    return available, -2.0 - drop * np.clip((available - 10) / 10, 0, 1)


def test_gain_falling_099_db_gives_no_figure():
    found, small = waveform.compression_dbm(*curve(0.99))
    assert found is None and small == pytest.approx(-2.0)


def test_gain_falling_101_db_gives_figure():
    found, _ = waveform.compression_dbm(*curve(1.01))
    assert found == pytest.approx(10 + 10 / 1.01, abs=0.02)


def test_interpolated_between_cycles():
    available = np.arange(20.0)
    gain = np.where(available < 15, -2.0, -4.0)
    gain[15] = -3.5
    found, _ = waveform.compression_dbm(available, gain)
    assert found == pytest.approx(14 + 1 / 1.5)


def test_first_fall_is_taken():
    available = np.arange(30.0)
    gain = np.full(30, -2.0)
    gain[[16, 25]] = -3.2
    found, _ = waveform.compression_dbm(available, gain)
    assert 15 < found < 16


def test_short_ramp_fails():
    with pytest.raises(WaveformError, match="too short"):
        waveform.compression_dbm(np.arange(5.0), np.zeros(5))


def test_power_that_does_not_rise_fails():
    available, gain = curve(2.0)
    with pytest.raises(WaveformError, match="does not rise"):
        waveform.compression_dbm(available[::-1], gain)


# ----------------------------------------------------------------------------
# Switching
# ----------------------------------------------------------------------------

CENTRES = (np.arange(int(17e-9 / PERIOD)) + 0.5) * PERIOD
EDGE    = 1e-9
STOP    = 16e-9


def first_order(tau, turning_on, on=1.0):
    """An envelope that switches at EDGE with one time constant."""
    rising = 1 - np.exp(-np.clip(CENTRES - EDGE, 0, None) / tau)
    return on * (rising if turning_on else 1 - rising)


@pytest.mark.parametrize("turning_on, tau", [(True, 0.8e-9), (False, 0.3e-9)], ids=["on", "off"])
def test_first_order_edge_by_hand(turning_on, tau):
    # 90 % of the on-state envelope, or 10 % of it, is reached after ln 10 time constants either way
    found = waveform.switch_time(CENTRES, first_order(tau, turning_on, 0.08), EDGE, STOP, 0.08, turning_on)
    assert found == pytest.approx(math.log(10) * tau, rel=0.01, abs=0)


def test_level_taken_from_the_on_state_envelope():
    # an envelope that settles at 0.95 of the reference reaches 90 % of it later than 90 % of its own level
    found = waveform.switch_time(CENTRES, first_order(1e-9, True, 0.95), EDGE, STOP, 1.0, True)
    assert found == pytest.approx(-math.log(1 - 0.9 / 0.95) * 1e-9, rel=0.01, abs=0)


def test_crossing_after_the_stop_gives_no_figure():
    values = first_order(1e-9, True)
    assert waveform.switch_time(CENTRES, values, EDGE, EDGE + 2.2e-9, 1.0, True) is None
    assert waveform.switch_time(CENTRES, values, EDGE, EDGE + 2.4e-9, 1.0, True) is not None


def test_arm_already_switched_gives_no_figure():
    assert waveform.switch_time(CENTRES, np.full(CENTRES.size, 0.05), EDGE, STOP, 1.0, False) is None


def test_arm_that_never_arrives_gives_no_figure():
    assert waveform.switch_time(CENTRES, 0.5 * first_order(0.5e-9, True), EDGE, STOP, 1.0, True) is None


@pytest.mark.parametrize("order", ["rise_first", "fall_first"])
def test_edges_in_both_orders(order):
    time = np.linspace(0, 40e-9, 4001)
    high = (time > 10e-9) & (time < 30e-9)
    control = np.where(high if order == "rise_first" else ~high, 1.2, 0.0)
    rising, falling = waveform.edges(time, control)
    first, second = (rising, falling) if order == "rise_first" else (falling, rising)
    assert first == [pytest.approx(10e-9, abs=1e-11)] and second == [pytest.approx(30e-9, abs=1e-11)]

    states = waveform.states(time, control)
    assert [state.high for state in states] == ([False, True, False] if order == "rise_first" else [True, False, True])
    assert states[0].stop == pytest.approx(10e-9 - waveform.EDGE_S / 2, abs=1e-11)
    assert states[1].start == pytest.approx(10e-9, abs=1e-11) and states[2].stop == 40e-9


def test_control_that_never_switches_fails():
    with pytest.raises(WaveformError, match="never switches"):
        waveform.edges(np.linspace(0, 1e-9, 10), np.full(10, 1.2))


def test_settled_means_by_hand():
    # a ramp of 1 % a ns: the last ns and the ns before differ by 1 %
    values = 1 + 0.01 * CENTRES / 1e-9
    state = waveform.State(EDGE, STOP, True)
    last, before = waveform.settled(CENTRES, values, state, "ramp")
    assert last == pytest.approx(1 + 0.01 * 15.5, rel=1e-4) and before == pytest.approx(1 + 0.01 * 14.5, rel=1e-4)


def test_settled_mean_cut_at_the_start_of_the_state():
    values = np.where(CENTRES < 0.5e-9, 0.0, 1.0)
    last, before = waveform.settled(CENTRES, values, waveform.State(0.5e-9, 2.5e-9, False), "start")
    assert last == before == 1.0


def test_short_state_fails():
    with pytest.raises(WaveformError, match="too short"):
        waveform.settled(CENTRES, np.ones(CENTRES.size), waveform.State(EDGE, EDGE + 1.2e-9, True), "short")


def test_carrier_envelope_by_hand():
    time = uneven_time(400)
    amplitude = np.where(time < 5e-9, 0.2, 0.1)
    centres, values = waveform.envelope(time, amplitude * np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY)
    assert values[centres < 4e-9].mean() == pytest.approx(0.2, rel=0.01)
    assert values[centres > 6e-9].mean() == pytest.approx(0.1, rel=0.01)


def test_envelope_exact_at_six_points_a_cycle():
    steps = np.random.default_rng(3).uniform(0.97, 1.0, 600) * PERIOD / 6
    time = np.concatenate([[0.0], np.cumsum(steps)])
    _, values = waveform.envelope(time, 0.01 + 0.08 * np.sin(2 * np.pi * FREQUENCY * time + 0.4), FREQUENCY)
    assert values == pytest.approx(np.full(values.size, 0.08), rel=1e-9)


def test_sparse_carrier_fails():
    time = np.linspace(0, 10 * PERIOD, 41)
    with pytest.raises(WaveformError, match="fewer than 5"):
        waveform.envelope(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY)


# ----------------------------------------------------------------------------
# Small-signal figures
# ----------------------------------------------------------------------------

def test_small_signal_read(tmp_path):
    (tmp_path / "state.ac").write_text(" 3.90000000e+10  2.86389728e-03  3.90000000e+10  7.31138377e-02 \n")
    assert waveform.read_small_signal(tmp_path / "state.ac", 2, FREQUENCY) == pytest.approx([2.86389728e-03, 7.31138377e-02])


@pytest.mark.parametrize("text, message", [
    ("3.9e10 1e-3 3.9e10\n", "3 columns, not 4"),
    ("3.9e10 1e-3 3.9e10 x\n", "does not parse"),
    ("3.9e10 nan 3.9e10 1e-3\n", "not finite"),
    ("3.9e10 1e-3 3.9e10 1e-3\n3.9e10 1e-3 3.9e10 1e-3\n", "2 rows"),
    ("", "0 rows"),
    ("3.8e10 1e-3 3.8e10 1e-3\n", "not 39 GHz"),
    ("3.9e10 -1e-3 3.9e10 1e-3\n", "negative"),
], ids=["columns", "garbled", "nan", "rows", "empty", "frequency", "negative"])
def test_bad_small_signal_fails(tmp_path, text, message):
    (tmp_path / "state.ac").write_text(text)
    with pytest.raises(WaveformError, match=message):
        waveform.read_small_signal(tmp_path / "state.ac", 2, FREQUENCY)


def test_missing_small_signal_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        waveform.read_small_signal(tmp_path / "absent.ac", 2, FREQUENCY)
