# ============================================================================
# test_rf_benches.py    p1db and switching commands on written waveforms
# ============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from bonpole.waveform import WaveformError

ROOT      = Path(__file__).resolve().parents[1]
FREQUENCY = 39e9


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ramp = load("benches/p1db/ramp.py", "ramp")
envelope = load("benches/switching/envelope.py", "envelope")


def time_points(stop, seed=2):
    steps = np.random.default_rng(seed).uniform(2.4e-12, 3.2e-12, int(stop / 2.4e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def write(path, time, *vectors):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.12e} {vector[index]:.9e}" for vector in vectors) + "\n")


# ----------------------------------------------------------------------------
# Ramp
# ----------------------------------------------------------------------------

def compressed_ramp(tmp_path, knee_dbm):
    """A ramp from 0 dBm at 4 dB/ns through -2 dB of loss that grows by 0.5 dB for each dB above knee_dbm,
    so that the gain has fallen 1 dB at 2 dB above the knee."""
    time = time_points(4e-9)
    available_dbm = 0.4e10 * time
    open_circuit = np.sqrt(8 * 50 * 1e-3 * 10 ** (available_dbm / 10)) * np.sin(2 * np.pi * FREQUENCY * time)
    loss_db = 2 + 0.5 * np.clip(available_dbm - knee_dbm, 0, None)
    write(tmp_path / "p1db.wave", time, open_circuit, 0.5 * 10 ** (-loss_db / 20) * open_circuit)
    return tmp_path / "p1db.wave"


def test_ramp_finds_the_knee(tmp_path):
    found, small, last = ramp.measure(compressed_ramp(tmp_path, 9.0))
    assert small == pytest.approx(-2.0, abs=0.02)
    assert found == pytest.approx(11.0, abs=0.1)
    assert last == pytest.approx(16.0, abs=0.2)


def test_ramp_ending_first_gives_no_figure(tmp_path):
    found, _, _ = ramp.measure(compressed_ramp(tmp_path, 15.0))
    assert found is None


def test_garbled_ramp_fails(tmp_path):
    (tmp_path / "p1db.wave").write_text("0 1 0\n")
    with pytest.raises(WaveformError, match="columns"):
        ramp.measure(tmp_path / "p1db.wave")


def test_missing_ramp_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        ramp.measure(tmp_path / "p1db.wave")


# ----------------------------------------------------------------------------
# Switching
# ----------------------------------------------------------------------------

def switched(tmp_path, tau_on, tau_off, stop=31e-9):
    """TXEN high from 0.5 to 15.5 ns; each arm's carrier follows with first-order time constants."""
    time = time_points(stop)
    control = np.where((time > 0.5e-9) & (time < 15.5e-9), 1.2, 0.0)

    def level(on_edge, off_edge, starts_on):
        rising = 1 - np.exp(-np.clip(time - on_edge, 0, None) / tau_on)
        falling = np.exp(-np.clip(time - off_edge, 0, None) / tau_off)
        if starts_on:
            return np.where(time < off_edge, 1.0, falling) + np.where(time > on_edge, rising - 1, 0)
        return np.where(time < on_edge, 0.0, rising) * np.where(time > off_edge, falling, 1.0)

    carrier = np.sin(2 * np.pi * FREQUENCY * time)
    transmit = 0.1 * level(0.5e-9, 15.5e-9, False) * carrier
    receive = 0.1 * np.where(time < 0.5e-9, 1.0, np.exp(-np.clip(time - 0.5e-9, 0, None) / tau_off))
    receive = np.where(time > 15.5e-9, 0.1 * (1 - np.exp(-(time - 15.5e-9) / tau_on)), receive) * carrier
    write(tmp_path / "switching.wave", time, control, transmit, receive)
    return tmp_path / "switching.wave"


def test_switching_by_hand(tmp_path):
    found = envelope.measure(switched(tmp_path, 1e-9, 0.5e-9))
    on, off = math.log(10) * 1e-9, math.log(10) * 0.5e-9
    assert found["transmit", "rising"] == pytest.approx(on, rel=0.03)
    assert found["receive", "falling"] == pytest.approx(on, rel=0.03)
    assert found["transmit", "falling"] == pytest.approx(off, rel=0.03)
    assert found["receive", "rising"] == pytest.approx(off, rel=0.03)


def test_slow_arm_gives_no_figure(tmp_path):
    found = envelope.measure(switched(tmp_path, 6e-9, 0.5e-9))
    assert found["transmit", "rising"] is None


def test_short_waveform_fails(tmp_path):
    with pytest.raises(WaveformError, match="inside the window"):
        envelope.measure(switched(tmp_path, 1e-9, 0.5e-9, stop=20e-9))


# ----------------------------------------------------------------------------
# Fixed levels
# ----------------------------------------------------------------------------

fixed = load("benches/p1db/fixed.py", "fixed")

LEVELS = [(0.0, -2.3), (9.0, -2.66), (10.0, -2.85), (11.0, -3.08), (12.0, -3.36), (13.0, -3.67)]


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_fixed_levels_in_both_orders(order):
    assert fixed.compression_dbm(LEVELS[::order]) == pytest.approx(11 + 0.22 / 0.28)


def test_fixed_levels_that_never_compress():
    assert fixed.compression_dbm([(0.0, -2.3), (13.0, -3.29)]) is None


def carrier(tmp_path, drift_db):
    """4 ns of a 10 dBm carrier through 2 dB of loss that drifts by drift_db over the last 2 ns."""
    time = time_points(4e-9)
    open_circuit = math.sqrt(8 * 50 * 1e-2) * np.sin(2 * np.pi * FREQUENCY * time)
    loss_db = 2 + drift_db * np.clip((time - 2e-9) / 2e-9, 0, None)
    write(tmp_path / "fixed.wave", time, open_circuit, 0.5 * 10 ** (-loss_db / 20) * open_circuit)
    return tmp_path / "fixed.wave"


def test_fixed_gain_by_hand(tmp_path):
    available, found = fixed.gain(carrier(tmp_path, 0.0))
    assert available == pytest.approx(10.0, abs=0.05) and found == pytest.approx(-2.0, abs=0.02)


def test_fixed_gain_that_still_moves_fails(tmp_path):
    with pytest.raises(WaveformError, match="moves"):
        fixed.gain(carrier(tmp_path, 0.1))
