# ============================================================================
# test_resize.py    a pass of the sizing closed against the drawn switch
# ============================================================================

import dataclasses
import math
import re
from pathlib import Path

import pytest

from bonpole import cli, inductor, ngspice, resize, switch, tomlfile

ROOT   = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs/tr_switch/sizing.toml"


def edited(tmp_path, name, change=lambda table: None):
    table = tomlfile.read(SIZING)
    table["search_stopped"] = True
    change(table)
    path = tmp_path / name
    tomlfile.write(path, table, "# sizing.toml    edited copy of the committed sizing")
    return path


def one_more_finger(table):
    entry = table["device"][0]
    entry["fingers"] += 1
    entry["width_um"] = entry["fingers"] * switch.FINGER_UM


@pytest.fixture
def stopped(tmp_path):
    return edited(tmp_path, "stopped.toml")


def test_no_move_settles(tmp_path, stopped):
    record = tmp_path / "resize.toml"
    assert resize.record_pass(record, 1, SIZING, stopped, "parasitics.toml") == []
    entry, = tomlfile.read(record)["pass"]
    assert entry["settled"] is True and entry["moves"] == ["none"] and entry["search_stopped"] is True


@pytest.mark.parametrize("order", ["up", "down"])
def test_a_finger_either_way_is_a_move(tmp_path, stopped, order):
    moved = edited(tmp_path, "moved.toml", one_more_finger)
    before, after = (stopped, moved) if order == "up" else (moved, stopped)
    found = resize.record_pass(tmp_path / "resize.toml", 1, before, after, "parasitics.toml")
    fingers = switch.read(SIZING).fingers["tx_series"]
    expected = f"tx_series.fingers: {fingers} -> {fingers + 1}" if order == "up" else f"tx_series.fingers: {fingers + 1} -> {fingers}"
    assert found == [expected]


def test_a_cap_side_is_a_move(tmp_path, stopped):
    moved = edited(tmp_path, "moved.toml", lambda table: table["resonator"][1].update(cap_um=table["resonator"][1]["cap_um"] + 0.005))
    found = resize.record_pass(tmp_path / "resize.toml", 1, stopped, moved, "parasitics.toml")
    assert len(found) == 1 and found[0].startswith("rx_shunt1.cap_um")


def test_passes_are_numbered_in_turn(tmp_path, stopped):
    record = tmp_path / "resize.toml"
    resize.record_pass(record, 1, SIZING, stopped, "p.toml")
    resize.record_pass(record, 2, SIZING, stopped, "p.toml")
    resize.record_pass(record, 1, SIZING, stopped, "p.toml")
    passes = tomlfile.read(record)["pass"]
    assert [(entry["run"], entry["number"]) for entry in passes] == [(1, 1), (1, 2), (2, 1)]
    with pytest.raises(resize.ResizeError, match="holds 1 passes of run 2, so this one cannot be pass 3"):
        resize.record_pass(record, 3, SIZING, stopped, "p.toml")
    with pytest.raises(resize.ResizeError, match="pass 4 is outside 1 to 3"):
        resize.record_pass(record, 4, SIZING, stopped, "p.toml")


def test_garbled_record_and_sizing_fail(tmp_path, stopped):
    record = tmp_path / "resize.toml"
    record.write_text("[[pass]\n")
    with pytest.raises(resize.ResizeError, match="does not read"):
        resize.record_pass(record, 2, SIZING, stopped, "p.toml")
    record.write_text("[[pass]]\nnumber = 1\n")
    with pytest.raises(resize.ResizeError, match="needs the whole number of its run"):
        resize.record_pass(record, 1, SIZING, stopped, "p.toml")
    garbled = tmp_path / "sizing.toml"
    garbled.write_text("device = 1\n")
    with pytest.raises(resize.ResizeError, match="needs a device of each role"):
        resize.record_pass(tmp_path / "other.toml", 1, garbled, stopped, "p.toml")


# ----------------------------------------------------------------------------
# Tanks in a resize
# ----------------------------------------------------------------------------

LIMITS     = ROOT / "signoff/tr_switch.limits.toml"
PARASITICS = ROOT / "designs/tr_switch/parasitics.toml"


def drawn_search(start):
    inputs = switch.read_inputs(LIMITS, ROOT / "designs/tr_switch/fit.toml", ROOT / "designs/tr_switch/extraction.toml",
                                ROOT / "designs/tr_switch/resonance.toml", PARASITICS, ROOT / "designs/tr_switch/fit_drawn.toml")
    return switch.Search(inputs, start), inputs


def test_settled_tanks_are_kept_and_tune_within_the_bar():
    committed = switch.read(SIZING)
    search, inputs = drawn_search(committed)
    for role in switch.SHUNTS:
        target = search.start_targets[role]
        assert search.tank(committed.fingers[role], role, target) == committed.tanks[role], role
        tuned = switch.tank_resonance_hz(committed, inputs, role)
        wanted = switch.TANK_TARGETS_HZ[target]
        assert abs(tuned / wanted - 1) <= switch.SETTLE_TUNE, f"{role} tunes to {tuned / 1e9:.3f} GHz, not {wanted / 1e9:g}"


def test_a_detuned_cap_is_tuned_again_on_its_coil():
    committed = switch.read(SIZING)
    search, inputs = drawn_search(committed)
    target = search.start_targets["rx_shunt1"]
    tanks = dict(committed.tanks)
    tanks["rx_shunt1"] = switch.Tank(tanks["rx_shunt1"].spiral, tanks["rx_shunt1"].cap_um + 0.5)
    detuned = dataclasses.replace(committed, tanks=tanks)
    search, _ = drawn_search(detuned)
    search._start_targets = {role: target if role == "rx_shunt1" else index for role, index in search.start_targets.items()}
    kept = search.tank(committed.fingers["rx_shunt1"], "rx_shunt1", target)
    assert kept.spiral == committed.tanks["rx_shunt1"].spiral
    assert kept.cap_um < tanks["rx_shunt1"].cap_um - 0.3
    tuned = switch.tank_resonance_hz(dataclasses.replace(committed, tanks={**committed.tanks, "rx_shunt1": kept}), inputs, "rx_shunt1")
    assert abs(tuned / switch.TANK_TARGETS_HZ[target] - 1) <= switch.SETTLE_TUNE


# ----------------------------------------------------------------------------
# Exhausted search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("stopped, message", [(False, "ended at its cap of 200 evaluations"),
                                              (None, "has no search_stopped"),
                                              ("yes", "search_stopped must be true or false, not 'yes'")])
def test_a_search_that_did_not_stop_is_refused_and_recorded(tmp_path, stopped, message):
    def change(table):
        if stopped is None:
            del table["search_stopped"]
        else:
            table["search_stopped"] = stopped
    after = edited(tmp_path, "after.toml", change)
    record = tmp_path / "resize.toml"
    with pytest.raises(resize.ResizeError, match=message):
        resize.record_pass(record, 1, SIZING, after, "p.toml")
    entry, = tomlfile.read(record)["pass"]
    assert entry["settled"] is False and message in entry["refused"]
    assert cli.main(["resize-pass", "--number", "2", "--before", str(SIZING), "--after", str(after),
                     "--parasitics", "p.toml", "--record", str(record)]) == 1


def test_a_stopped_search_is_accepted(tmp_path, stopped):
    record = tmp_path / "resize.toml"
    assert cli.main(["resize-pass", "--number", "1", "--before", str(SIZING), "--after", str(stopped),
                     "--parasitics", "p.toml", "--record", str(record)]) == 0
    entry, = tomlfile.read(record)["pass"]
    assert entry["search_stopped"] is True and "refused" not in entry


# ----------------------------------------------------------------------------
# Rows on the full extraction
# ----------------------------------------------------------------------------

STEP_DB = 0.001
ROWS    = switch.read_rows(LIMITS)


def inside(rows=ROWS, room=1.0):
    """Figures that meet every row by room dB."""
    return {row.figure: row.least + room if row.least is not None else row.most - room for row in rows}


def test_the_rows_are_the_seven_of_the_sparam_bench():
    assert {row.name: (row.least, row.most) for row in ROWS} == {
        "insertion_loss_tx": (None, 3.0), "insertion_loss_rx": (None, 3.5), "isolation_tx": (25, None),
        "return_loss_tx": (10, None), "return_loss_rx": (10, None), "off_tx": (23.0, None), "off_rx": (23.0, None)}


@pytest.mark.parametrize("row", ROWS, ids=lambda row: row.name)
def test_each_row_just_past_and_just_inside(row):
    figures = inside()
    limit = row.least if row.least is not None else row.most
    outward = -1 if row.least is not None else 1
    figures[row.figure] = limit + outward * STEP_DB
    misses = resize.judge(ROWS, figures)
    assert len(misses) == 1 and misses[0].startswith(f"{row.name}: {row.figure} = ")
    assert resize.closest(ROWS, figures) == (row.name, pytest.approx(-STEP_DB))
    figures[row.figure] = limit - outward * STEP_DB
    assert resize.judge(ROWS, figures) == []
    assert resize.closest(ROWS, figures) == (row.name, pytest.approx(STEP_DB))


def test_a_row_with_both_limits_is_judged_on_each_side():
    band = switch.Row("band", "band_db", 1.0, 2.0)
    assert resize.judge([band], {"band_db": 1.0 - STEP_DB}) == ["band: band_db = 0.999 dB is below its min of 1 dB"]
    assert resize.judge([band], {"band_db": 2.0 + STEP_DB}) == ["band: band_db = 2.001 dB is above its max of 2 dB"]
    assert resize.judge([band], {"band_db": 1.5}) == []


@pytest.mark.parametrize("order", ["loss first", "return loss first"])
def test_the_closest_row_either_way(order):
    figures = inside()
    near, far = (0.2, 0.5) if order == "loss first" else (0.5, 0.2)
    figures["il_rx_db"] = 3.5 - near
    figures["rl_rx_db"] = 10.0 + far
    name, margin = resize.closest(ROWS, figures)
    assert (name, margin) == (("insertion_loss_rx", pytest.approx(0.2)) if near < far else ("return_loss_rx", pytest.approx(0.2)))


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "3.1", True])
def test_a_missing_or_broken_figure_fails(value):
    figures = inside()
    if value is None:
        del figures["off_rx_db"]
    else:
        figures["off_rx_db"] = value
    with pytest.raises(resize.ResizeError, match="row off_rx has no figure off_rx_db"):
        resize.judge(ROWS, figures)
    with pytest.raises(resize.ResizeError, match="row off_rx has no figure off_rx_db"):
        resize.closest(ROWS, figures)


CORNERS, TEMPERATURES = ngspice.read_limits(LIMITS)
POINTS = [(corner.name, float(temp)) for corner in CORNERS for temp in TEMPERATURES]


def check_of(own, at=resize.CROSSING_POINT, **crossing):
    points = {key: dict(inside()) for key in POINTS}
    points[at].update(own)
    figures = {inductor.QUALITY: points[resize.CROSSING_POINT]}
    for quality, values in zip(resize.QUALITIES[1:], (crossing.get("q10", {}), crossing.get("q20", {}))):
        figures[quality] = dict(inside()) | values
    return resize.Check(points, figures, ROWS, resize.misses_at(ROWS, points))


def checked(tmp_path, monkeypatch, check, stopped):
    record = tmp_path / "resize.toml"
    resize.record_pass(record, 1, SIZING, stopped, "p.toml")
    monkeypatch.setattr(resize, "check_extracted", lambda *args: check)
    status = cli.main(["resize-check", "--netlist", "full.spice", "--lines", "lines.toml", "--schematic", "top.spice",
                       "--deck", "sparam.spice", "--limits", str(LIMITS), "--record", str(record), "--runs", str(tmp_path / "runs")])
    return status, tomlfile.read(record)["pass"][-1]


def test_a_miss_at_the_model_q_fails_and_is_recorded(tmp_path, monkeypatch, stopped):
    status, entry = checked(tmp_path, monkeypatch, check_of({"il_rx_db": 3.5 + STEP_DB}), stopped)
    assert status == 1
    assert entry["extracted_il_rx_db"] == pytest.approx(3.501) and entry["extracted_il_rx_db_at"] == "ss 125 C"
    assert entry["extracted_misses"] == ["ss 125 C: insertion_loss_rx: il_rx_db = 3.501 dB is above its max of 3.5 dB"]
    assert entry["extracted_points"] == 9 and entry["extracted_netlist"] == "full.spice"


def test_a_miss_at_another_point_fails_and_names_it(tmp_path, monkeypatch, stopped):
    status, entry = checked(tmp_path, monkeypatch, check_of({"rl_rx_db": 10.0 - STEP_DB}, at=("ff", -40.0)), stopped)
    assert status == 1
    assert entry["extracted_misses"] == ["ff -40 C: return_loss_rx: rl_rx_db = 9.999 dB is below its min of 10 dB"]
    assert (entry["extracted_rl_rx_db"], entry["extracted_rl_rx_db_at"]) == (pytest.approx(9.999), "ff -40 C")
    assert (entry["extracted_closest"], entry["extracted_closest_at"]) == ("return_loss_rx", "ff -40 C")


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_each_row_takes_its_worst_point_either_way(order):
    points = {key: dict(inside()) for key in POINTS}
    near, far = (("ss", 125.0), ("ff", -40.0)) if order == "slow first" else (("ff", -40.0), ("ss", 125.0))
    points[near] |= {"il_tx_db": 2.9, "iso_tx_rx_db": 25.2}
    points[far] |= {"il_tx_db": 2.8, "iso_tx_rx_db": 25.4}
    found = resize.worst(ROWS, points)
    assert found["insertion_loss_tx"] == (2.9, near) and found["isolation_tx"] == (25.2, near)


def test_a_miss_in_the_q_crossing_is_recorded_not_refused(tmp_path, monkeypatch, stopped):
    check = check_of({"il_rx_db": 3.3}, q10={"il_rx_db": 3.7}, q20={"il_rx_db": 3.2})
    status, entry = checked(tmp_path, monkeypatch, check, stopped)
    assert status == 0 and entry["extracted_misses"] == [] and entry["q20_misses"] == []
    assert entry["crossing_point"] == "ss 125 C"
    assert entry["q10_misses"] == ["insertion_loss_rx: il_rx_db = 3.700 dB is above its max of 3.5 dB"]
    assert (entry["extracted_il_rx_db"], entry["q10_il_rx_db"], entry["q20_il_rx_db"]) == (3.3, 3.7, 3.2)
    assert {f"q10_{row.figure}" for row in ROWS} <= set(entry) and {f"q20_{row.figure}" for row in ROWS} <= set(entry)


def test_the_check_needs_a_readable_record_with_a_pass(tmp_path):
    check = check_of({})
    record = tmp_path / "resize.toml"
    with pytest.raises(resize.ResizeError, match="holds no pass"):
        resize.record_check(record, "full.spice", check)
    record.write_text("[[pass]\n")
    with pytest.raises(resize.ResizeError, match="does not read"):
        resize.record_check(record, "full.spice", check)


def test_a_missing_netlist_fails_before_any_run(tmp_path):
    with pytest.raises(resize.ResizeError, match="netlist .*nothing.spice does not exist"):
        resize.check_extracted(tmp_path / "nothing.spice", LIMITS, LIMITS, LIMITS, LIMITS, tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_a_full_run_folder_of_another_tool_is_refused(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "keep.txt").write_text("not ours\n")
    present = tmp_path / "present.spice"
    present.write_text("* netlist\n")
    with pytest.raises(resize.ResizeError, match="holds files of something other than bonpole resize-check"):
        resize.check_extracted(present, present, present, present, LIMITS, runs)
    assert (runs / "keep.txt").is_file()


# ----------------------------------------------------------------------------
# inductor2 model at another Q
# ----------------------------------------------------------------------------

def model_values(text, **geometry):
    """The subcircuit's .param values at one geometry, in SI units, evaluated in order."""
    values = dict(geometry)
    for name, expression in re.findall(r"(?m)^\.param (\w+)\s*=\s*'([^']*)'", text):
        values[name] = eval(expression.replace("ln(", "log("), {"log": math.log}, dict(values))
    return values


# rx_shunt2's coil, w = 3 um, s = 2.1 um, d = 45.59 um, one turn:
#   dout  = 45.59 + 2 * 3 = 51.59 um, mean 48.59 um, fill = 6 / 97.18 = 0.0617411
#   L     = mu0 * 48.59 um * 1.07 / 2 * (ln(2.29 / 0.0617411) + 0.19 * 0.0617411^2) = 118.062 pH
#   R(10) = 2 pi * 39 GHz * 118.062 pH / 10 = 2.8930 ohm
HAND_RSR_Q10_OHM = 2.8930
COIL = {"w": 3e-6, "s": 2.1e-6, "d": 45.59e-6, "nr_r": 1}


def test_the_model_copy_at_q10_holds_the_hand_series_resistance(tmp_path):
    path = tmp_path / "inductor2.lib"
    inductor.write_library(path, 10.0)
    copy = model_values(path.read_text(), **COIL)
    assert copy["lsh"] == pytest.approx(118.062e-12, rel=1e-5, abs=0)
    assert copy["rsr"] == pytest.approx(HAND_RSR_Q10_OHM, rel=1e-4)
    assert copy["rsr"] == pytest.approx(inductor.series_resistance_ohm(inductor.Spiral(3.0, 2.1, 45.59, 1), 10.0), rel=1e-9)


@pytest.mark.parametrize("quality", [10.0, 20.0])
def test_the_model_copy_scales_rsr_by_15_over_q(quality):
    own = model_values(inductor.library(), **COIL)
    copy = model_values(inductor.library(quality), **COIL)
    assert copy["rsr"] / own["rsr"] == pytest.approx(inductor.QUALITY / quality, rel=1e-12)
    assert {name: copy[name] for name in ("lsh", "csub")} == {name: own[name] for name in ("lsh", "csub")}


def test_the_default_model_is_the_committed_one():
    assert inductor.library() == (ROOT / "models/inductor2.lib").read_text()
    with pytest.raises(inductor.InductorError, match="needs a positive Q"):
        inductor.library(0.0)


# ----------------------------------------------------------------------------
# The committed record
# ----------------------------------------------------------------------------

def test_committed_record_ends_on_the_committed_sizing():
    """The last pass of the last run of make resize settled on the committed sizing, and its check on the full
    extraction missed no row."""
    passes = resize.read_record(ROOT / "designs/tr_switch/resize.toml")
    assert passes, "designs/tr_switch/resize.toml holds no pass"
    last_run = max(entry["run"] for entry in passes)
    last = [entry for entry in passes if entry["run"] == last_run][-1]
    assert last["settled"] is True and last["search_stopped"] is True, last
    assert last.get("extracted_misses") == [], f"run {last_run} ends without a clean check on the full extraction"
    committed = resize.sizes(switch.read(SIZING))
    recorded = {name: last[name.replace(".", "_")] for name in committed}
    assert recorded == committed, "the committed sizing is not the one that make resize settled on"
