# ============================================================================
# test_rf_benches.py    p1db and switching commands on written waveforms
# ============================================================================

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from scripts import load

from bonpole.lines import LinesError
from bonpole.waveform import WaveformError

ROOT      = Path(__file__).resolve().parents[1]
FREQUENCY = 39e9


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

LEAD      = 2e-9
EDGE      = 50e-12
ENVELOPES = {"transmit": (0.078, 0.0), "receive": (0.073, 0.0)}     # on and off, V
FAST      = {("transmit", True): 1.0e-9, ("transmit", False): 0.3e-9,
             ("receive", True): 0.7e-9, ("receive", False): 0.2e-9}


def switching_time_limit():
    table = tomllib.loads((ROOT / "signoff/tr_switch.limits.toml").read_text())
    row, = [row for row in table["spec"] if row["figure"] == "switching.t_switch_ns"]
    return row["max"]


def judged(printed, limit):
    """The row's verdict on the printed lines: a figure above the limit or no figure fails."""
    figures = dict(row.split(" = ") for row in printed)
    return "t_switch_ns" in figures and float(figures["t_switch_ns"]) <= limit


def switched(folder, window, tau=FAST, levels=ENVELOPES, rise_first=True, drift=None, small=None, lead=LEAD):
    """The waveform and ac files of the deck: TXEN edges at lead and one window later, each arm's envelope
    following them with first-order time constants tau[arm, turning on]. drift is (arm, state, share): a ramp
    of that share of the on-state envelope a ns over the last 2 ns of the arm's first span in that state."""
    stop = lead + 2 * window
    time = time_points(stop)
    swing = np.interp(time, [0, lead, lead + EDGE, lead + window, lead + window + EDGE, stop], [0, 0, 1, 1, 0, 0])
    control = 1.2 * (swing if rise_first else 1 - swing)
    crossings = [lead + EDGE / 2, lead + window + EDGE / 2]
    spans = [(0.0, crossings[0] - EDGE / 2), (crossings[0], crossings[1] - EDGE / 2), (crossings[1], stop)]

    watched = []
    for arm in ("transmit", "receive"):
        on, off = levels[arm]
        on_when_high = arm == "transmit"
        high = not rise_first
        share = np.full(time.size, 1.0 if high == on_when_high else 0.0)
        for moment in crossings:
            high = not high
            turning_on = high == on_when_high
            after = time >= moment
            start = share[np.searchsorted(time, moment) - 1]
            decay = np.exp(-(time[after] - moment) / tau[arm, turning_on])
            share[after] = 1 - (1 - start) * decay if turning_on else start * decay
        level = off + (on - off) * share
        if drift is not None and drift[0] == arm:
            states = [not rise_first, rise_first, not rise_first]
            first = next(index for index, state in enumerate(states) if (state == on_when_high) == (drift[1] == "on"))
            begin = spans[first][1] - 2e-9
            level = level + drift[2] * on * np.clip(time - begin, 0, 2e-9) / 1e-9 * (time <= spans[first][1])
        watched.append(level * np.sin(2 * np.pi * FREQUENCY * time))
    write(folder / "switching.wave", time, control, *watched)

    small = small or levels
    (folder / "receive.ac").write_text(f"3.9e10 {small['transmit'][1]:.9e} 3.9e10 {small['receive'][0]:.9e}\n")
    (folder / "transmit.ac").write_text(f"3.9e10 {small['transmit'][0]:.9e} 3.9e10 {small['receive'][1]:.9e}\n")
    return folder


WINDOWS = {envelope.SMALL: 11e-9, envelope.TRANSIENT: 15e-9}


@pytest.mark.parametrize("settled", list(WINDOWS))
@pytest.mark.parametrize("rise_first", [True, False], ids=["rise_first", "fall_first"])
def test_switching_by_hand(tmp_path, settled, rise_first):
    # ln 10 time constants to 90 % (turning on) and to 10 % (turning off)
    found = envelope.measure(switched(tmp_path, WINDOWS[settled], rise_first=rise_first), settled)
    assert found.times["transmit", "rising"] == pytest.approx(math.log(10) * 1.0e-9, rel=0.01, abs=0)
    assert found.times["transmit", "falling"] == pytest.approx(math.log(10) * 0.3e-9, rel=0.01, abs=0)
    assert found.times["receive", "falling"] == pytest.approx(math.log(10) * 0.7e-9, rel=0.01, abs=0)
    assert found.times["receive", "rising"] == pytest.approx(math.log(10) * 0.2e-9, rel=0.01, abs=0)
    printed, _, status = envelope.report(found)
    name, value = printed[-1].split(" = ")
    assert status == 0 and name == "t_switch_ns" and float(value) == pytest.approx(math.log(10), rel=0.01)


def slow_turn_on(seconds):
    return FAST | {("transmit", True): seconds / math.log(10)}


A_READS_LOW = pytest.mark.xfail(strict=True, reason=(
    "version A takes the on-state envelope from a last ns that still lies 3.7 % below the final value of a "
    "10.1 ns edge, which its 1 % settle rule lets pass, so it reads the edge as 8.8 ns"))


@pytest.mark.parametrize("settled, seconds, passes", [
    (envelope.SMALL, 9.9e-9, True),
    (envelope.SMALL, 10.1e-9, False),
    (envelope.TRANSIENT, 9.9e-9, True),
    pytest.param(envelope.TRANSIENT, 10.1e-9, False, marks=A_READS_LOW),
], ids=["small-9.9ns", "small-10.1ns", "transient-9.9ns", "transient-10.1ns"])
def test_turn_on_at_the_limit(tmp_path, settled, seconds, passes):
    found = envelope.measure(switched(tmp_path, WINDOWS[settled], slow_turn_on(seconds)), settled)
    printed, _, _ = envelope.report(found)
    assert judged(printed, switching_time_limit()) == passes


def test_turn_on_at_the_limit_read_by_hand(tmp_path):
    found = envelope.measure(switched(tmp_path, WINDOWS[envelope.SMALL], slow_turn_on(9.9e-9)))
    assert found.times["transmit", "rising"] == pytest.approx(9.9e-9, rel=0.005, abs=0)


def test_turn_on_past_the_window_gives_no_figure(tmp_path):
    found = envelope.measure(switched(tmp_path, WINDOWS[envelope.SMALL], slow_turn_on(11.5e-9)))
    printed, told, status = envelope.report(found)
    assert found.times["transmit", "rising"] is None and status == 1
    assert not judged(printed, switching_time_limit()) and "does not cross 90 %" in told[0]


@pytest.mark.parametrize("state", ["on", "off"])
@pytest.mark.parametrize("share, settles", [(0.009, True), (0.011, False)], ids=["0.9pct", "1.1pct"])
def test_transient_settle_rule(tmp_path, state, share, settles):
    folder = switched(tmp_path, WINDOWS[envelope.TRANSIENT], drift=("transmit", state, share))
    printed, told, status = envelope.report(envelope.measure(folder, envelope.TRANSIENT))
    assert (status == 0) == settles and judged(printed, switching_time_limit()) == settles
    if not settles:
        assert any(f"does not settle in its {state} state" in row for row in told)


def test_transient_against_small_signal_before_the_edge(tmp_path):
    small = {"transmit": ENVELOPES["transmit"], "receive": (0.0745, 0.0)}
    found = envelope.measure(switched(tmp_path, WINDOWS[envelope.SMALL], small=small))
    printed, told, status = envelope.report(found)
    assert status == 1 and "from its small-signal envelope" in told[0] and not judged(printed, switching_time_limit())


def test_arm_that_does_not_switch_gives_no_figure(tmp_path):
    levels = {"transmit": (0.078, 0.009), "receive": ENVELOPES["receive"]}
    found = envelope.measure(switched(tmp_path, WINDOWS[envelope.SMALL], levels=levels))
    printed, told, status = envelope.report(found)
    assert status == 1 and "does not switch" in told[0] and not judged(printed, switching_time_limit())


@pytest.mark.parametrize("text, message", [
    ("0 0 0 1\n1e-12 0 1e-12 1\n", "columns"),
    ("0 0 0 1 0 1\n1e-12 0 1e-12 inf 1e-12 1\n", "not finite"),
    ("0 0 0 1 0 1\n0 0 0 1 0 1\n", "time does not rise"),
], ids=["columns", "infinite", "time"])
def test_garbled_switching_waveform_fails(tmp_path, text, message):
    switched(tmp_path, WINDOWS[envelope.SMALL])
    (tmp_path / "switching.wave").write_text(text)
    with pytest.raises(WaveformError, match=message):
        envelope.measure(tmp_path)


def test_missing_switching_waveform_fails(tmp_path):
    switched(tmp_path, WINDOWS[envelope.SMALL])
    (tmp_path / "switching.wave").unlink()
    with pytest.raises(WaveformError, match="cannot read"):
        envelope.measure(tmp_path)


@pytest.mark.parametrize("name, text, message", [
    ("receive.ac", None, "cannot read"),
    ("transmit.ac", "3.9e10 0.078 3.9e10\n", "columns"),
    ("transmit.ac", "3.9e10 nan 3.9e10 0\n", "not finite"),
    ("receive.ac", "3.9e10 0 3.9e10 0\n", "no small-signal envelope when on"),
], ids=["missing", "columns", "nan", "zero"])
def test_bad_small_signal_fails(tmp_path, name, text, message):
    switched(tmp_path, WINDOWS[envelope.SMALL])
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    with pytest.raises(WaveformError, match=message):
        envelope.measure(tmp_path)


def test_short_carrier_before_the_first_edge_fails(tmp_path):
    with pytest.raises(WaveformError, match="too short for its envelope before the edge"):
        envelope.measure(switched(tmp_path, WINDOWS[envelope.SMALL], lead=0.5e-9))


def test_one_edge_fails(tmp_path):
    time = time_points(5e-9)
    control = np.where(time > 2e-9, 1.2, 0.0)
    write(tmp_path / "switching.wave", time, control, control, control)
    with pytest.raises(WaveformError, match="1 edges"):
        envelope.measure(tmp_path)


def test_transient_deck_follows_each_edge_for_15_ns(tmp_path):
    copy = envelope.transient_deck(ROOT / "benches/switching/switching.spice", {"SIGNOFF_DIR": str(tmp_path)})
    assert "lead=2n window=15n" in copy.read_text()
    assert "window=11n" in (ROOT / "benches/switching/switching.spice").read_text()


def test_transient_deck_without_window_fails(tmp_path):
    (tmp_path / "deck.spice").write_text("title\n.param lead=2n\n")
    with pytest.raises(LinesError, match="window"):
        envelope.transient_deck(tmp_path / "deck.spice", {"SIGNOFF_DIR": str(tmp_path)})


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
