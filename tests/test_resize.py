# ============================================================================
# test_resize.py    a pass of the sizing closed against the drawn switch
# ============================================================================

import dataclasses
from pathlib import Path

import pytest

from bonpole import resize, switch, tomlfile

ROOT   = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs/tr_switch/sizing.toml"


def edited(tmp_path, name, change):
    table = tomlfile.read(SIZING)
    change(table)
    path = tmp_path / name
    tomlfile.write(path, table, "# sizing.toml    edited copy of the committed sizing")
    return path


def one_more_finger(table):
    entry = table["device"][0]
    entry["fingers"] += 1
    entry["width_um"] = entry["fingers"] * switch.FINGER_UM


def test_no_move_settles(tmp_path):
    record = tmp_path / "resize.toml"
    assert resize.record_pass(record, 1, SIZING, SIZING, "parasitics.toml") == []
    entry, = tomlfile.read(record)["pass"]
    assert entry["settled"] is True and entry["moves"] == ["none"]


@pytest.mark.parametrize("order", ["up", "down"])
def test_a_finger_either_way_is_a_move(tmp_path, order):
    moved = edited(tmp_path, "moved.toml", one_more_finger)
    before, after = (SIZING, moved) if order == "up" else (moved, SIZING)
    found = resize.record_pass(tmp_path / "resize.toml", 1, before, after, "parasitics.toml")
    fingers = switch.read(SIZING).fingers["tx_series"]
    expected = f"tx_series.fingers: {fingers} -> {fingers + 1}" if order == "up" else f"tx_series.fingers: {fingers + 1} -> {fingers}"
    assert found == [expected]


def test_a_cap_side_is_a_move(tmp_path):
    moved = edited(tmp_path, "moved.toml", lambda table: table["resonator"][1].update(cap_um=table["resonator"][1]["cap_um"] + 0.005))
    found = resize.record_pass(tmp_path / "resize.toml", 1, SIZING, moved, "parasitics.toml")
    assert len(found) == 1 and found[0].startswith("rx_shunt1.cap_um")


def test_passes_are_numbered_in_turn(tmp_path):
    record = tmp_path / "resize.toml"
    resize.record_pass(record, 1, SIZING, SIZING, "p.toml")
    resize.record_pass(record, 2, SIZING, SIZING, "p.toml")
    resize.record_pass(record, 1, SIZING, SIZING, "p.toml")
    passes = tomlfile.read(record)["pass"]
    assert [(entry["run"], entry["number"]) for entry in passes] == [(1, 1), (1, 2), (2, 1)]
    with pytest.raises(resize.ResizeError, match="holds 1 passes of run 2, so this one cannot be pass 3"):
        resize.record_pass(record, 3, SIZING, SIZING, "p.toml")
    with pytest.raises(resize.ResizeError, match="pass 4 is outside 1 to 3"):
        resize.record_pass(record, 4, SIZING, SIZING, "p.toml")


def test_garbled_record_and_sizing_fail(tmp_path):
    record = tmp_path / "resize.toml"
    record.write_text("[[pass]\n")
    with pytest.raises(resize.ResizeError, match="does not read"):
        resize.record_pass(record, 2, SIZING, SIZING, "p.toml")
    record.write_text("[[pass]]\nnumber = 1\n")
    with pytest.raises(resize.ResizeError, match="needs the whole number of its run"):
        resize.record_pass(record, 1, SIZING, SIZING, "p.toml")
    garbled = tmp_path / "sizing.toml"
    garbled.write_text("device = 1\n")
    with pytest.raises(resize.ResizeError, match="needs a device of each role"):
        resize.record_pass(tmp_path / "other.toml", 1, garbled, SIZING, "p.toml")


# ----------------------------------------------------------------------------
# Tanks in a resize
# ----------------------------------------------------------------------------

LIMITS     = ROOT / "signoff/tr_switch.limits.toml"
PARASITICS = ROOT / "designs/tr_switch/parasitics.toml"


def drawn_search(start):
    inputs = switch.read_inputs(LIMITS, ROOT / "designs/tr_switch/fit.toml", ROOT / "designs/tr_switch/extraction.toml",
                                ROOT / "designs/tr_switch/resonance.toml", PARASITICS)
    return switch.Search(inputs, start), inputs


def test_settled_tanks_are_kept_and_tune_within_the_bar():
    committed = switch.read(SIZING)
    search, inputs = drawn_search(committed)
    for role in switch.SHUNTS:
        assert search.tank(committed.fingers[role], role) == committed.tanks[role], role
        tuned = switch.tuned_hz(search.point, committed.width_um(role), committed.tanks[role], inputs.layout, role)
        assert abs(tuned / switch.TUNE_HZ - 1) <= switch.SETTLE_TUNE, f"{role} tunes to {tuned / 1e9:.3f} GHz"


def test_a_detuned_cap_is_tuned_again_on_its_coil():
    committed = switch.read(SIZING)
    tanks = dict(committed.tanks)
    tanks["rx_shunt1"] = switch.Tank(tanks["rx_shunt1"].spiral, tanks["rx_shunt1"].cap_um + 0.5)
    search, _ = drawn_search(dataclasses.replace(committed, tanks=tanks))
    kept = search.tank(committed.fingers["rx_shunt1"], "rx_shunt1")
    assert kept.spiral == committed.tanks["rx_shunt1"].spiral
    assert kept.cap_um < tanks["rx_shunt1"].cap_um - 0.3
    tuned = switch.tuned_hz(search.point, committed.width_um("rx_shunt1"), kept, search.inputs.layout, "rx_shunt1")
    assert abs(tuned / switch.TUNE_HZ - 1) <= switch.SETTLE_TUNE
