# ============================================================================
# test_wiring.py    wiring of hand-made cells and the wiring command
# ============================================================================

import math
import tomllib
from pathlib import Path

import pytest

from bonpole import fit, ngspice, wiring
from bonpole.cli import main

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests/cases/wiring"
LIMITS = ROOT / "signoff/tr_switch.limits.toml"
LOSS   = 0.001


def typical():
    return ngspice.Corner("tt", "tt", 1.2)


def measure(case, bench, folder, cell=None):
    netlist = wiring.read_netlist(CASES / case, cell or Path(case).stem)
    return wiring.measure(netlist, typical(), 27, bench, folder / bench)


# ----------------------------------------------------------------------------
# Resistance and loss against hand values
# ----------------------------------------------------------------------------

def test_series_resistance(tmp_path):
    assert measure("schematic/wire.spice", "resistance", tmp_path) == pytest.approx(10.0, rel=1e-5)


def test_tee_resistance(tmp_path):
    assert measure("shunt.spice", "resistance", tmp_path) == pytest.approx(10 + 1 / (1 / 10 + 1 / 100), rel=1e-5)


@pytest.mark.parametrize("bench", ["on", "off"])
def test_series_loss(tmp_path, bench):
    assert abs(measure("schematic/wire.spice", bench, tmp_path) - 0.8279) < LOSS


def test_tee_loss(tmp_path):
    assert abs(measure("shunt.spice", "on", tmp_path) - 3.8625) < LOSS


@pytest.mark.parametrize("bench, loss", [("on", 0.82784), ("off", 80.00087)])
def test_gate_follows_bench(tmp_path, bench, loss):
    assert abs(measure("switched.spice", bench, tmp_path) - loss) < LOSS


# ----------------------------------------------------------------------------
# Body check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", wiring.RUNS)
def test_body_past_limit_fails(tmp_path, bench):
    with pytest.raises(wiring.WiringError, match="body is 50.1 mV, more than 50 mV"):
        measure("body_50p1.spice", bench, tmp_path)


@pytest.mark.parametrize("bench", wiring.RUNS)
def test_body_inside_limit_passes(tmp_path, bench):
    measure("body_49p9.spice", bench, tmp_path)


@pytest.mark.parametrize("volts", [0.0501, -0.0501])
def test_body_check_both_signs_fail(volts):
    with pytest.raises(wiring.WiringError, match="no figure is taken"):
        wiring.check_body(volts, "case")


@pytest.mark.parametrize("volts", [0.0499, -0.0499, fit.BODY_LIMIT_V])
def test_body_check_both_signs_pass(volts):
    wiring.check_body(volts, "case")


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", wiring.RUNS)
def test_net_on_capacitors_alone(tmp_path, bench):
    value = measure("floating.spice", bench, tmp_path)
    assert value == pytest.approx(10.0 if bench == "resistance" else 0.8279, abs=LOSS)


def test_transient_op_fails():
    log = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(wiring.WiringError, match="only by a transient op"):
        wiring.check_operating_point(log, "case")


def test_direct_op_passes():
    wiring.check_operating_point("Note: Simulation executed from .control section\nbody = 0\n", "case")


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_capacitance_sum():
    # 1.5f + 0.00225p + 3e-15 + 0.5fF on a continuation line, the commented C9 left out
    assert wiring.read_netlist(CASES / "extracted/wire.spice", "wire").capacitance_ff == pytest.approx(7.25, rel=1e-12)


def test_no_capacitors():
    assert wiring.read_netlist(CASES / "schematic/wire.spice", "wire").capacitance_ff == 0.0


@pytest.mark.parametrize("case, message", [
    ("missing.spice",       "missing.spice: cannot read"),
    ("truncated.spice",     "truncated.spice: .subckt truncated has no .ends"),
    ("bad_value.spice",     r"bad_value.spice:8: capacitor C1 value '1.2.3f' does not parse"),
    ("no_vdd.spice",        "no_vdd.spice: .subckt no_vdd has the ports D S G VSS, not D S G VDD VSS"),
    ("swapped.spice",       "swapped.spice: .subckt swapped has the ports S D G VDD VSS"),
    ("no_body.spice",       "no_body.spice: .subckt no_body has no net body"),
    ("other_cell.spice",    "other_cell.spice: no .subckt other_cell"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.read_netlist(CASES / case, Path(case).stem)


def test_binary_netlist_fails(tmp_path):
    path = tmp_path / "garbage.spice"
    path.write_bytes(b".subckt garbage D S G VDD VSS\n\x89PNG\r\n\x1a\n\xff\xfe\x00\x01\n.ends\n")
    with pytest.raises(wiring.WiringError, match="garbage.spice: not a text netlist"):
        wiring.read_netlist(path, "garbage")


def test_ngspice_failure_names_netlist(tmp_path):
    with pytest.raises(wiring.WiringError, match="unknown_model.spice at tt 27 C, resistance run .* ngspice"):
        measure("unknown_model.spice", "resistance", tmp_path)


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def test_default_points():
    points = wiring.points_of(LIMITS, wiring.POINTS)
    assert [(corner.name, corner.vdd, temp) for corner, temp in points] == [("tt", 1.2, 27.0), ("ss", 1.08, 125.0)]


@pytest.mark.parametrize("text, message", [("xx:27", "no corner 'xx'"), ("tt", "needs a temperature"), ("tt:hot", "needs a temperature")])
def test_bad_point_fails(text, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.points_of(LIMITS, [text])


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def command(tmp_path, *extra, extracted=CASES / "extracted"):
    return main(["wiring", "wire", "--limits", str(LIMITS), "--schematics", str(CASES / "schematic"),
                 "--extracted", str(extracted), "--runs", str(tmp_path / "runs"),
                 "--output", str(tmp_path / "extraction.toml"), "--jobs", "2", *extra])


def test_command_report(tmp_path, capsys):
    assert command(tmp_path, "--points", "tt:27", "ss:125") == 0
    text = (tmp_path / "extraction.toml").read_text()
    assert text.startswith("# extraction.toml    generated by bonpole wiring")
    points = tomllib.loads(text)["point"]
    assert [(point["corner"], point["temp"], point["vdd"]) for point in points] == [("tt", 27.0, 1.2), ("ss", 125.0, 1.08)]
    for point in points:
        assert point["r_schematic_ohm"] == pytest.approx(10.0, rel=1e-5)
        assert point["r_extracted_ohm"] == pytest.approx(12.5, rel=1e-5)
        assert point["wiring_ohm"] == pytest.approx(2.5, rel=1e-4)
        assert point["wiring_fraction"] == pytest.approx(0.25, rel=1e-4)
        assert point["wiring_ff"] == pytest.approx(7.25, rel=1e-6)
        assert abs(point["il_on_schematic_db"] - 0.8279) < LOSS
        assert abs(point["iso_off_schematic_db"] - 0.8279) < LOSS
        assert point["il_on_extracted_db"] > point["il_on_schematic_db"] + 0.15
    assert (tmp_path / "runs/wire/ss_125/extracted_off/deck.spice").is_file()
    assert "wire            tt 27 C" in capsys.readouterr().out


def test_command_fails_on_missing_netlist(tmp_path, capsys):
    assert command(tmp_path, extracted=tmp_path / "nowhere") == 1
    assert f"{tmp_path / 'nowhere' / 'wire.spice'}: cannot read" in capsys.readouterr().err
    assert not (tmp_path / "extraction.toml").exists()


def test_command_reruns_into_used_folder(tmp_path):
    assert command(tmp_path, "--points", "tt:27") == 0
    assert command(tmp_path, "--points", "tt:27") == 0
