# ============================================================================
# test_resonance.py    resonator closed form, leads, wiring and benches
# ============================================================================

import math
import re
import tomllib
from pathlib import Path

import pytest

from bonpole import inductor, ngspice, resonance
from bonpole.resonance import ResonanceError

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests/cases/resonance"
TUNING    = ROOT / "designs/tr_switch/tuning.toml"
RESULTS   = ROOT / "designs/tr_switch/resonance.toml"
LEADS     = ROOT / "build/gds/resonator_w60.leads.toml"
NETLISTS  = ROOT / "build/netlist"
EXTRACTED = ROOT / "build/extract/resonator_w60.spice"
OMEGA     = 2 * math.pi * 39e9

# 300 pH, 4.9 ohm, 19 fF of cap_cmim and 10.5 fF to substrate: about 53 GHz alone
ENTRY = {"cell": "case", "inductance_ph": 300.0, "series_ohm": 4.9, "cap_ff": 19.0, "substrate_ff": 10.5}


def typical():
    return ngspice.Corner("tt", "tt", 1.2)


def built(path):
    assert path.is_file(), f"{path} is missing, run make"
    return path


def results():
    rows = tomllib.loads(built(RESULTS).read_text())["resonator"]
    return next(row for row in rows if row["cell"] == "resonator_w60")


# ----------------------------------------------------------------------------
# Closed form
# ----------------------------------------------------------------------------

def test_bare_tank_matches_inductor_closed_form():
    expected = inductor.resonance_hz(300e-12, 29.5e-15, 4.9)
    assert resonance.resonance_hz(ENTRY) == pytest.approx(expected, rel=1e-6, abs=0)


def test_admittance_by_hand():
    # device across P, then 2 pH to the tank, and 5 pH more in the inductor's branch
    branch = 4.9 + 1j * OMEGA * 305e-12
    tank = 1 / branch + 1j * OMEGA * 29.5e-15
    expected = 1 / (1j * OMEGA * 2e-12 + 1 / tank) + 1j * OMEGA * 26e-15
    value = resonance.admittance(39e9, ENTRY, wiring_f=1e-15, branch_h=5e-12, tank_h=2e-12, device_f=25e-15)
    assert value.real == pytest.approx(expected.real, rel=1e-9, abs=0)
    assert value.imag == pytest.approx(expected.imag, rel=1e-9, abs=0)


@pytest.mark.parametrize("part", [{"wiring_f": 1e-15}, {"branch_h": 5e-12}, {"device_f": 25e-15}],
                         ids=["wiring", "branch", "device"])
def test_added_part_lowers_resonance(part):
    assert resonance.resonance_hz(ENTRY, **part) < resonance.resonance_hz(ENTRY) * (1 - 1e-3)


def test_tank_inductance_lowers_resonance_across_device():
    across = resonance.resonance_hz(ENTRY, device_f=25e-15)
    assert resonance.resonance_hz(ENTRY, device_f=25e-15, tank_h=20e-12) < across * (1 - 1e-3)


def test_tank_inductance_alone_hardly_moves_resonance():
    # In series with the whole tank and nothing else at P, it leaves the tank's own pole in place.
    assert resonance.resonance_hz(ENTRY, tank_h=2e-12) == pytest.approx(resonance.resonance_hz(ENTRY), rel=1e-4, abs=0)


def test_lowest_of_two_crossings():
    # 200 pH to the tank with 25 fF across P gives a second parallel resonance near 104 GHz
    first = resonance.resonance_hz(ENTRY, device_f=25e-15, tank_h=200e-12)
    second = resonance.resonance_hz(ENTRY, low=first * 1.5, device_f=25e-15, tank_h=200e-12)
    assert first < 40e9 < 100e9 < second


@pytest.mark.parametrize("low, high", [(1e9, 10e9), (100e9, 200e9)])
def test_no_crossing_in_band_fails(low, high):
    with pytest.raises(ResonanceError, match="case has no parallel resonance"):
        resonance.resonance_hz(ENTRY, low=low, high=high)


# ----------------------------------------------------------------------------
# Leads
# ----------------------------------------------------------------------------

def pair_by_hand(length, width, thickness, spacing):
    bar = 2e-7 * length * 1e-6 * (math.log(2 * length / (width + thickness)) + 0.5 + 0.2235 * (width + thickness) / length)
    ratio = length / spacing
    mutual = 2e-7 * length * 1e-6 * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    return 2 * (bar - mutual)


def test_lead_sum_by_hand():
    # coil on TopMetal2 (3 um thick) and cap on TopMetal1 (2 um) in the branch, ports in series with the tank
    branch, tank = resonance.read_leads(CASES / "pairs.toml")
    assert branch == pytest.approx(pair_by_hand(20, 2, 3, 5) + pair_by_hand(8, 3, 2, 5.1), rel=0.005, abs=0)
    assert tank == pytest.approx(pair_by_hand(10, 3, 2, 6), rel=0.005, abs=0)


def test_built_leads_read():
    branch, tank = resonance.read_leads(built(LEADS))
    assert branch > 0 and tank > 0
    row = results()
    assert branch * 1e12 == pytest.approx(row["lead_inductor_ph"], rel=1e-5, abs=0)
    assert tank * 1e12 == pytest.approx(row["lead_tank_ph"], rel=1e-5, abs=0)


@pytest.mark.parametrize("case, message", [
    ("unknown_where.toml",  "lead 'coil' is 'coil' on 'TopMetal1'"),
    ("unknown_metal.toml",  "lead 'coil' is 'inductor' on 'Metal9'"),
    ("no_length.toml",      "a lead lacks or garbles 'length_um'"),
    ("nan_length.toml",     "lead 'coil' is"),
    ("touching.toml",       "lead 'coil': bars 3 um wide cannot lie 3 um apart"),
    ("empty.toml",          r"holds no \[\[lead\]\]"),
    ("absent.toml",         "cannot read"),
    ("text_length.toml",    "a lead lacks or garbles its sizes"),
    ("negative_width.toml", "lead .coil.: a bar"),
])
def test_bad_leads_fail(case, message):
    with pytest.raises(ResonanceError, match=f"{case}: {message}"):
        resonance.read_leads(CASES / case)


# ----------------------------------------------------------------------------
# Extracted wiring
# ----------------------------------------------------------------------------

def test_wiring_sum_by_hand():
    assert resonance.wiring_capacitance_f(CASES / "wiring.spice", "wiring") == pytest.approx(3.75e-15, rel=1e-9, abs=0)


def test_other_cell_counted_alone():
    assert resonance.wiring_capacitance_f(CASES / "wiring.spice", "other") == pytest.approx(16e-15, rel=1e-9, abs=0)


def test_built_wiring_matches_results():
    wiring = resonance.wiring_capacitance_f(built(EXTRACTED), "resonator_w60")
    assert wiring * 1e15 == pytest.approx(results()["wiring_ff"], rel=1e-5, abs=0)


@pytest.mark.parametrize("case, cell, message", [
    ("no_value.spice",  "no_value", r"no_value.spice:7: 'C2 P N' is no two-node C with a value"),
    ("bad_value.spice", "bad_value", "bad_value.spice:6: 'C1 P VSS 1.2.3f' is no two-node C"),
    ("wiring.spice",    "absent",   "wiring.spice: no .subckt absent"),
    ("absent.spice",    "absent",   "absent.spice: cannot read"),
])
def test_bad_wiring_fails(case, cell, message):
    with pytest.raises(ResonanceError, match=message):
        resonance.wiring_capacitance_f(CASES / case, cell)


# ----------------------------------------------------------------------------
# Simulated against closed form
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("simulated, closed, tolerance", [
    ("schematic_alone_ghz", "closed_alone_ghz",       0.001),
    ("schematic_tuned_ghz", "closed_tuned_ghz",       0.005),
    ("extracted_alone_ghz", "closed_alone_wired_ghz", 0.005),
    ("extracted_tuned_ghz", "closed_tuned_wired_ghz", 0.005),
])
def test_results_match_closed_form(simulated, closed, tolerance):
    row = results()
    assert row[simulated] == pytest.approx(row[closed], rel=tolerance, abs=0)


def test_results_header():
    assert built(RESULTS).read_text().startswith("# resonance.toml    generated by bonpole resonance")


def test_schematic_bench_matches_closed_form(tmp_path):
    entry = next(item for item in tomllib.loads(TUNING.read_text())["resonator"] if item["cell"] == "resonator_w60")
    alone, tuned, device = resonance.simulate(built(NETLISTS / "resonator_w60.spice"),
                                              built(NETLISTS / "switch_fet_w60.spice"),
                                              "resonator_w60", "switch_fet_w60", typical(), 27.0, tmp_path / "run")
    assert alone == pytest.approx(resonance.resonance_hz(entry), rel=0.001, abs=0)
    assert tuned == pytest.approx(resonance.resonance_hz(entry, device_f=device), rel=0.001, abs=0)
    assert device * 1e15 == pytest.approx(entry["device_ff"], rel=0.005, abs=0)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def filled(tmp_path):
    return resonance.deck(tmp_path / "resonator_w60.spice", tmp_path / "switch_fet_w60.spice",
                          "resonator_w60", "switch_fet_w60", typical(), 27.0)


def test_deck_fills_every_mark(tmp_path):
    marks = set(re.findall(r"@([A-Z0-9_]+)@", resonance.BENCH.read_text()))
    assert marks
    text = filled(tmp_path)
    assert "@" not in text
    for line in (f".include {resonance.MODEL}", f".include {tmp_path / 'switch_fet_w60.spice'}",
                 ".lib cornerMOSlv.lib mos_tt", ".temp 27", "XR1  p1   0    0    resonator_w60",
                 "XD3  p3   0    0    vdd  0  switch_fet_w60", "VDD  vdd  0    1.2", "ac lin 1201 2e+10 8e+10",
                 "meas ac device_s find b_device at=3.9e+10"):
        assert line in text.splitlines(), line


def test_unknown_mark_fails(tmp_path, monkeypatch):
    bench = tmp_path / "bench.spice"
    bench.write_text(resonance.BENCH.read_text() + "* @EXTRA@\n")
    monkeypatch.setattr(resonance, "BENCH", bench)
    with pytest.raises(ResonanceError, match="@EXTRA@ is not filled"):
        filled(tmp_path)


def test_missing_mark_fails(tmp_path, monkeypatch):
    bench = tmp_path / "bench.spice"
    bench.write_text(resonance.BENCH.read_text().replace("@DEVCELL@", "switch_fet_w60"))
    monkeypatch.setattr(resonance, "BENCH", bench)
    with pytest.raises(ResonanceError, match="no @DEVCELL@ to fill"):
        filled(tmp_path)


def test_missing_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(resonance, "BENCH", tmp_path / "absent.spice")
    with pytest.raises(ResonanceError, match="absent.spice: cannot read"):
        filled(tmp_path)
