# ============================================================================
# test_switch.py    whole-switch network, rows and sizing
# ============================================================================

import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bonpole import cli, fit, inductor, switch, tomlfile, twoport
from bonpole.fit import Line
from bonpole.switch import Row, SwitchError, Worst

ROOT        = Path(__file__).resolve().parents[1]
CASES       = ROOT / "tests/cases/switch"
LIMITS      = ROOT / "signoff/tr_switch.limits.toml"
FIT         = ROOT / "designs/tr_switch/fit.toml"
EXTRACTION  = ROOT / "designs/tr_switch/extraction.toml"
RESONANCE   = ROOT / "designs/tr_switch/resonance.toml"
SIZING      = ROOT / "designs/tr_switch/sizing.toml"
PARASITICS  = ROOT / "designs/tr_switch/parasitics.toml"
FIT_DRAWN   = ROOT / "designs/tr_switch/fit_drawn.toml"
FREQUENCIES = switch.FREQUENCIES_HZ

LOSS      = Row("insertion_loss_tx", "il_tx_db", most=3.0)
ISOLATION = Row("isolation_tx", "iso_tx_rx_db", least=25.0)


@pytest.fixture(scope="module")
def inputs():
    return switch.read_inputs(LIMITS, FIT, EXTRACTION, RESONANCE)


def committed():
    return tomllib.loads(SIZING.read_text())


def edited(tmp_path, change):
    table = committed()
    change(table)
    path = tmp_path / "sizing.toml"
    tomlfile.write(path, table, "# sizing.toml    edited copy of the committed sizing")
    return path


def device_entry(table, role):
    return next(entry for entry in table["device"] if entry["role"] == role)


def worst(row, value):
    return Worst(row, value, ("ss", 125.0), 41e9)


# ----------------------------------------------------------------------------
# Rows and margins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("row, past, inside", [(LOSS, 3.01, 2.99), (ISOLATION, 24.99, 25.01)], ids=["max", "min"])
def test_margin_sign_either_side_of_limit(row, past, inside):
    assert row.margin(past) == pytest.approx(-0.01, abs=1e-9)
    assert row.margin(inside) == pytest.approx(0.01, abs=1e-9)


def test_failing_names_rows_below_zero_margin():
    rows = {
        "insertion_loss_tx": worst(LOSS, 3.01),
        "isolation_tx":      worst(ISOLATION, 25.01),
        "return_loss_tx":    worst(Row("return_loss_tx", "rl_tx_db", least=10.0), 10.0),
    }
    assert switch.failing(rows) == ["insertion_loss_tx"]


def test_score_levels():
    rows = {
        "insertion_loss_tx": worst(LOSS, 2.0),
        "insertion_loss_rx": worst(Row("insertion_loss_rx", "il_rx_db", most=3.5), 2.0),
        "isolation_tx":      worst(ISOLATION, 34.0),
    }
    assert switch.score(rows) == pytest.approx((1.0, 3.0, 34.0, -4.0))

    # 2 dB past the 36 dB cap counts as 2 dB short of it
    rows["isolation_tx"] = worst(ISOLATION, 38.0)
    assert switch.score(rows) == pytest.approx((1.0, 3.0, 34.0, -4.0))

    rows["insertion_loss_tx"] = worst(LOSS, 2.5)
    assert switch.score(rows) == pytest.approx((0.5, 2.5, 0.0, 0.0))


# ----------------------------------------------------------------------------
# Worst point
# ----------------------------------------------------------------------------

def dip(index, value, level):
    array = np.full(len(FREQUENCIES), level)
    array[index] = value
    return array


@pytest.mark.parametrize("reverse", [False, True], ids=["tt_first", "ss_first"])
@pytest.mark.parametrize("row, typical, slow, expected", [
    (ISOLATION, dip(2, 27.0, 30.0), dip(6, 26.0, 30.0), (26.0, ("ss", 125.0), 6)),
    (LOSS,      dip(1, 2.4, 2.0),   dip(7, 2.2, 2.0),   (2.4, ("tt", 27.0), 1)),
], ids=["min", "max"])
def test_worst_of_picks_worst_entry(row, typical, slow, expected, reverse):
    values = [(("tt", 27.0), typical), (("ss", 125.0), slow)]
    found = switch.worst_of(row, dict(reversed(values) if reverse else values))
    value, point, index = expected
    assert (found.value, found.point, found.frequency_hz) == (value, point, FREQUENCIES[index])


@pytest.mark.parametrize("reverse", [False, True], ids=["tt_first", "ss_first"])
@pytest.mark.parametrize("row, level", [(ISOLATION, 26.0), (LOSS, 2.4)], ids=["min", "max"])
def test_worst_of_tie_reports_first_point(row, level, reverse):
    # ss sorts ahead of tt, whichever order the points come in, and 38.5 GHz ahead of 40 GHz
    figure = dip(3, level, 30.0 if row is ISOLATION else 2.0)
    figure[6] = level
    values = [(("tt", 27.0), figure.copy()), (("ss", 125.0), figure.copy())]
    found = switch.worst_of(row, dict(reversed(values) if reverse else values))
    assert (found.value, found.point, found.frequency_hz) == (level, ("ss", 125.0), FREQUENCIES[3])


@pytest.mark.parametrize("bad", [dip(4, np.nan, 30.0), np.full(len(FREQUENCIES) - 1, 30.0)], ids=["nan", "short"])
def test_worst_of_bad_values_fail(bad):
    with pytest.raises(SwitchError, match="isolation_tx at ss 125 C"):
        switch.worst_of(ISOLATION, {("tt", 27.0): np.full(len(FREQUENCIES), 30.0), ("ss", 125.0): bad})


# ----------------------------------------------------------------------------
# Search steps
# ----------------------------------------------------------------------------

def test_gain_of_exactly_step_is_not_better():
    old = (0.3, 2.0, 0.0, 0.0)
    assert not switch.better((old[0] + switch.IMPROVE_DB, *old[1:]), old)


def test_gain_past_step_is_better():
    assert switch.better((0.36, 2.0, 0.0, 0.0), (0.3, 2.0, 0.0, 0.0))


def test_loss_past_slack_blocks_later_gain():
    assert not switch.better((0.29, 3.0, 0.0, 0.0), (0.3, 2.0, 0.0, 0.0))


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_locked_rows():
    rows = [(row.name, row.figure, row.least, row.most) for row in switch.read_rows(LIMITS)]
    assert rows == [
        ("insertion_loss_tx", "il_tx_db",     None, 3.0),
        ("insertion_loss_rx", "il_rx_db",     None, 3.5),
        ("isolation_tx",      "iso_tx_rx_db", 25,   None),
        ("return_loss_tx",    "rl_tx_db",     10,   None),
        ("return_loss_rx",    "rl_rx_db",     10,   None),
        ("off_tx",            "off_tx_db",    23.0, None),
        ("off_rx",            "off_rx_db",    23.0, None),
    ]


def test_missing_sparam_row_fails():
    with pytest.raises(SwitchError, match="limits_no_rl_rx.toml: no binding sparam row for rl_rx_db"):
        switch.read_rows(CASES / "limits_no_rl_rx.toml")


@pytest.mark.parametrize("case, message", [
    ("absent.toml",        "cannot read"),
    ("fit_ron_text.toml",  "a fitted point lacks or garbles"),
    ("fit_cut.toml",       "not a TOML file"),
    ("fit_no_ss_125.toml", "holds no fitted point ss 125 C"),
])
def test_bad_fit_fails(case, message):
    with pytest.raises(SwitchError, match=f"{case}: {message}"):
        switch.read_inputs(LIMITS, CASES / case, EXTRACTION, RESONANCE)


# ----------------------------------------------------------------------------
# sizing.toml
# ----------------------------------------------------------------------------

def test_committed_sizing_reads():
    design = switch.read(SIZING)
    for entry in committed()["device"]:
        assert design.fingers[entry["role"]] == entry["fingers"] == entry["width_um"] / 2


def drop_device(table):
    table["device"] = [entry for entry in table["device"] if entry["role"] != "rx_shunt2"]


def text_fingers(table):
    entry = device_entry(table, "tx_shunt")
    entry["fingers"] = str(entry["fingers"])


def wide_device(table):
    device_entry(table, "tx_shunt")["width_um"] += switch.FINGER_UM


def fingers_of(count):
    def change(table):
        entry = device_entry(table, "tx_series")
        entry["fingers"], entry["width_um"] = count, count * switch.FINGER_UM
    return change


def tuned_lines_only(table):
    table["line"] = [entry for entry in table["line"] if entry["name"] in switch.TUNED_LINES]


def test_sizing_of_the_tuned_lines_alone_reads(tmp_path):
    assert set(switch.read(edited(tmp_path, tuned_lines_only)).lines) == set(switch.TUNED_LINES)


def test_one_finger_sizing_reads(tmp_path):
    assert switch.read(edited(tmp_path, fingers_of(1))).fingers["tx_series"] == 1


@pytest.mark.parametrize("change, message", [
    (drop_device,   "needs a device of each role"),
    (text_fingers,  r"tx_shunt fingers must be a whole number, not '\d+'"),
    (wide_device,   "tx_shunt width_um is not its fingers of 2 um"),
    (fingers_of(0), "tx_series fingers must be a whole number, not 0"),
], ids=["no_device", "text_fingers", "width_off", "no_fingers"])
def test_bad_sizing_fails(tmp_path, change, message):
    with pytest.raises(SwitchError, match=f"sizing.toml: {message}"):
        switch.read(edited(tmp_path, change))


# ----------------------------------------------------------------------------
# Resonators
# ----------------------------------------------------------------------------

def test_tank_follows_device_width():
    point = fit.read(FIT)[switch.TUNE_POINT]
    layout = switch.planned_layout(EXTRACTION, RESONANCE)
    candidates = switch.coils()
    tanks = {width: switch.choose_tank(point, width, layout, candidates) for width in (20.0, 60.0, 100.0, 140.0)}

    inductances = [inductor.inductance_h(tank.spiral) for tank in tanks.values()]
    assert all(wider <= narrower for narrower, wider in zip(inductances, inductances[1:])), inductances
    for width, tank in tanks.items():
        assert switch.tuned_hz(point, width, tank, layout) == pytest.approx(39e9, rel=0.002, abs=0), width


def test_coil_grid_from_the_least_diameter():
    # Two turns: the PCell's least of 34.095 um, then 34.1 um on the 0.01 um grid and every 1 um up to 80 um
    diameters = [float(spiral.d_um) for spiral in switch.coils() if spiral.turns == 2]
    assert sorted(diameters)[:4] == [34.095, 34.1, 35.1, 36.1]
    assert sorted(diameters)[-1] == 79.1 and len(diameters) == 47


# ----------------------------------------------------------------------------
# Gate resistors
# ----------------------------------------------------------------------------

def test_gate_resistors_hold_both_bounds(inputs):
    assert len(inputs.points) == 9
    omega = 2 * math.pi * 39e9
    for entry in committed()["device"]:
        width, ohms = entry["width_um"], entry["gate_res_ohm"]
        assert switch.resistors(inputs, width)["gate"]["ohms"] == ohms, entry["role"]

        largest_on = max(point.cgate_on.at(width) for point in inputs.points.values()) * 1e-15
        least_off = min(point.cgate_off.at(width) for point in inputs.points.values()) * 1e-15
        assert ohms * largest_on <= 1e-9, entry["role"]
        assert ohms >= 10 / (omega * least_off), entry["role"]


# ----------------------------------------------------------------------------
# Network by hand
# ----------------------------------------------------------------------------

TERMINALS = [f"{kind}_{state}_{side}" for kind in ("cterm", "gterm") for state in ("on", "off") for side in ("d", "s")]


def bare(point):
    """The fitted point with its terminal admittances zeroed, leaving the series part alone."""
    return dataclasses.replace(point, **{name: Line(0.0, 0.0, 0.0) for name in TERMINALS})


@pytest.mark.parametrize("on", [True, False], ids=["on", "off"])
def test_series_device_loss_by_hand(on):
    # 60 um at tt 27 C with 60 ohm um of bus, so 1 ohm in series
    entry = next(item for item in tomllib.loads(FIT.read_text())["point"] if item["corner"] == "tt" and item["temp"] == 27)
    omega = 2 * math.pi * 39e9
    if on:
        z = (entry["ron"]["slope"] / 60 + entry["ron"]["fixed"]) + 1j * (entry["xon"]["slope"] / 60 + entry["xon"]["fixed"])
    else:
        goff = (entry["goff"]["slope"] * 60 + entry["goff"]["fixed"]) * 1e-6
        coff = (entry["coff"]["slope"] * 60 + entry["coff"]["fixed"]) * 1e-15
        z = 1 / (goff + 1j * omega * coff)
    z += 1.0

    point = bare(fit.read(FIT)["tt", 27.0])
    pi = switch.device(point, 60.0, on, switch.Layout(wiring_ohm_um=60.0), omega)
    assert pi.ya == 0 and pi.yb == 0
    loss = twoport.loss_db(twoport.s_from_abcd(pi.abcd()))[1, 0]
    assert loss == pytest.approx(twoport.series_loss_db(z.real, z.imag), rel=1e-9, abs=0)


@pytest.mark.parametrize("transmit", [True, False], ids=["transmit", "receive"])
def test_series_devices_follow_mode(inputs, transmit):
    design, point = switch.read(SIZING), inputs.points["tt", 27.0]
    omega = 2 * np.pi * FREQUENCIES
    mode = switch.network(design, point, 1.0, switch.NO_LAYOUT, transmit)
    tx = switch.device(point, design.width_um("tx_series"), transmit, switch.NO_LAYOUT, omega)
    rx = switch.device(point, design.width_um("rx_series"), not transmit, switch.NO_LAYOUT, omega)
    assert np.allclose(mode.tx[0].z, tx.z, rtol=1e-12, atol=0)
    assert np.allclose(mode.rx[0].z, rx.z, rtol=1e-12, atol=0)


# ----------------------------------------------------------------------------
# Committed sizing
# ----------------------------------------------------------------------------

def test_committed_sizing_is_current(tmp_path, capsys):
    output = tmp_path / "sizing.toml"
    # As make size: the committed parasitics of the drawn switch, from the committed sizing
    status = cli.main(["size", "tr_switch", "--limits", str(LIMITS), "--fit", str(FIT), "--extraction", str(EXTRACTION),
                       "--resonance", str(RESONANCE), "--parasitics", str(PARASITICS), "--fit-drawn", str(FIT_DRAWN),
                       "--start", str(SIZING), "--output", str(output)])
    assert status == 0, capsys.readouterr().err
    fresh, kept = output.read_text().splitlines(), SIZING.read_text().splitlines()
    assert fresh[1:] == kept[1:], "designs/tr_switch/sizing.toml is stale against a fresh bonpole size"


def test_committed_sizing_used_the_drawn_terms():
    assert PARASITICS.is_file(), f"{PARASITICS} is missing"
    assert tomlfile.read(SIZING)["layout"] == "drawn"


# ----------------------------------------------------------------------------
# Planned sizing
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def planned(inputs):
    design, rows, search = switch.size(inputs)
    table, _ = switch.record(design, rows, search, inputs, "test_switch")
    return design, search, table


def test_planned_leads_by_hand(inputs):
    # Grover's bar, 2e-7 l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l): link 30 x 10 x 3 um, ground 20 x 10 x 2 um
    link = 2e-7 * 30e-6 * (math.log(60 / 13) + 0.5 + 0.2235 * 13 / 30)
    ground = 2e-7 * 20e-6 * (math.log(40 / 12) + 0.5 + 0.2235 * 12 / 20)
    assert link == pytest.approx(12.76e-12, rel=1e-3, abs=0) and ground == pytest.approx(7.35e-12, rel=1e-3, abs=0)
    assert inputs.layout.link_h == pytest.approx(link, rel=1e-6, abs=0)
    assert inputs.layout.ground_h == pytest.approx(ground, rel=1e-6, abs=0)


def test_planned_resonator_terms_of_resonance_toml(inputs):
    (entry,) = [item for item in tomlfile.read(RESONANCE)["resonator"] if item["cell"] == "resonator_w60"]
    layout = inputs.layout
    assert layout.branch_h == pytest.approx(entry["lead_inductor_ph"] * 1e-12, rel=1e-12, abs=0)
    assert layout.tank_h == pytest.approx(entry["lead_tank_ph"] * 1e-12, rel=1e-12, abs=0)
    assert layout.resonator_wiring_f == pytest.approx(entry["wiring_ff"] * 1e-15, rel=1e-12, abs=0)
    device = (entry["extracted_device_ff"] - entry["schematic_device_ff"]) * 1e-15 / 60
    assert layout.wiring_f_um == pytest.approx(device, rel=1e-12, abs=0)


def test_planned_search_starts_from_the_closed_form_sizes(planned, inputs):
    # Ron of a third of 3.0 and 3.5 dB between 50 ohm ports: 100 (10^(1/20) - 1) and 100 (10^(3.5/60) - 1)
    _, search, _ = planned
    state, _ = search.trace[0]
    slow = max(point.ron.slope for point in inputs.points.values())
    typical = inputs.points[switch.TUNE_POINT].ron.slope
    expected = {"tx_series": slow / 12.20, "rx_series": slow / 14.37, "rx_shunt1": typical / 7.0, "rx_shunt2": typical / 7.0}
    for role, width in expected.items():
        assert state[switch.ROLES.index(role)] == round(width / switch.FINGER_UM), role


def test_planned_search_starts_link_near_four_receive_shunts(planned):
    _, search, _ = planned
    state, _ = search.trace[0]
    found = inductor.inductance_h(search.links[state[len(switch.ROLES)]])
    assert found == pytest.approx(4 * 7.0 / (2 * math.pi * 39e9), rel=0.1, abs=0)


def test_planned_record_holds_the_network_terms(planned, inputs):
    design, _, table = planned
    layout, omega = inputs.layout, 2 * math.pi * switch.TUNE_HZ
    assert table["layout"] == "planned"
    lines = {entry["name"]: entry for entry in table["line"]}
    for name in switch.TUNED_LINES:
        (pi,) = switch.line(design, layout, name, omega)
        assert lines[name]["inductance_ph"] == pytest.approx((pi.z / (1j * omega)).real * 1e12, rel=1e-9)
        assert lines[name]["capacitance_ff"] == pytest.approx((2 * pi.ya / (1j * omega)).real * 1e15, rel=1e-9)
    link = switch.link(design.link, layout, omega)[-1]
    point = inputs.points[switch.TUNE_POINT]
    ground = switch.stage(point, design.width_um("rx_shunt2"), True, design.tanks["rx_shunt2"], 1.0, layout,
                          omega).elements[-1]
    assert lines["link"]["inductance_ph"] == pytest.approx((link.z / (1j * omega)).real * 1e12, rel=1e-9)
    assert lines["ground"]["inductance_ph"] == pytest.approx((ground.z / (1j * omega)).real * 1e12, rel=1e-9)


def test_planned_record_states_its_assumptions(planned, inputs):
    _, _, table = planned
    layout = inputs.layout
    assert table["assumption"] == pytest.approx({
        "wiring_ohm_um":       layout.wiring_ohm_um,
        "wiring_ff_um":        layout.wiring_f_um * 1e15,
        "coupling_ff_um":      layout.coupling_f_um * 1e15,
        "resonator_wiring_ff": layout.resonator_wiring_f * 1e15,
        "lead_branch_ph":      layout.branch_h * 1e12,
        "lead_tank_ph":        layout.tank_h * 1e12,
        "bleed_ohm":           10e3,
    }, rel=1e-9, abs=0)


def test_summary_lists_sizes_and_rows(planned):
    _, _, table = planned
    text = switch.summary(table)
    for entry in table["device"]:
        assert f"{entry['role']:<12} {entry['width_um']:>6g} {entry['fingers']:>7}" in text
    for entry in table["row"]:
        assert f"{entry['name']:<20} {entry['worst_db']:>8.3f} {entry['margin_db']:>7.3f}  {entry['point']}" in text


def test_search_refuses_an_evaluation_past_its_count(inputs):
    search = switch.Search(inputs)
    state = search.first_guess()
    search.evaluations = switch.EVALUATIONS - 1
    search.evaluate(state)
    with pytest.raises(SwitchError, match="the search used its 200 evaluations"):
        search.evaluate(state)
