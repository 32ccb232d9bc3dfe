# ============================================================================
# test_p1db_threshold.py    P1dB onset from the fit deck threshold
# ============================================================================

import math
import os
from pathlib import Path

import pytest

from scripts import load

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build/fit/tt_27/deck.spice"


threshold = load("benches/p1db/threshold.py", "threshold")

CELL = """.subckt fit_w4 D S G VDD VSS
XM1 D gate S body sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XR1 gate G VSS rhigh w=5e-07 l=3.275e-06 m=1 b=0
.ends
"""


def small_deck(folder, placements=("on_d", "off_d")):
    """A fit deck of one width that names its cell netlist in folder."""
    (folder / "fit_w4.spice").write_text(CELL)
    rows = ["device fit at tt and 27 C", f".include {folder / 'fit_w4.spice'}", "VDD vdd 0 1.2"]
    for placement in placements:
        rows.append(f"Xfit_w4_{placement} d s g vdd 0 fit_w4")
    rows += [".control", "op"]
    rows += [f'echo "body_fit_w4_{placement} = $&v(xfit_w4_{placement}.body)"' for placement in placements]
    rows += [".endc", ".end"]
    deck = folder / "deck.spice"
    deck.write_text("\n".join(rows) + "\n")
    return deck


def fake_ngspice(folder, monkeypatch, printed):
    """An ngspice on PATH that prints the given lines and exits 0."""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text("#!/bin/sh\ncat <<'EOF'\n" + "\n".join(printed) + "\nEOF\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def test_onset_by_hand():
    # 2 x 0.451 V = 0.902 V at TX, so 0.902^2 / (2 x 50 ohm) = 8.136 mW
    assert threshold.onset_dbm(0.451) == pytest.approx(10 * math.log10(8.136), abs=0.01)
    assert threshold.onset_dbm(0.451) == pytest.approx(9.10, abs=0.05)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_deck(tmp_path, capsys):
    assert threshold.main([str(tmp_path / "deck.spice"), "--folder", str(tmp_path / "run")]) == 1
    assert "fit deck is missing" in capsys.readouterr().err


def test_deck_without_off_device(tmp_path, capsys):
    deck = small_deck(tmp_path, placements=("on_d", "on_s"))
    assert threshold.main([str(deck), "--folder", str(tmp_path / "run")]) == 1
    assert "places no off device" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_cell_without_kit_device(tmp_path, capsys):
    deck = small_deck(tmp_path)
    (tmp_path / "fit_w4.spice").write_text(CELL.replace("sg13_lv_nmos", "sg13_lv_pmos"))
    assert threshold.main([str(deck), "--folder", str(tmp_path / "run")]) == 1
    assert "no sg13_lv_nmos inside a .subckt fit_w4" in capsys.readouterr().err


@pytest.mark.parametrize("vth_line, message", [
    ("vth_fit_w4_off_d = 0.45.1V", "does not parse"),
    ("vth_fit_w4_off_d = nan",     "vth_fit_w4_off_d is nan"),
    ("vth_fit_w4_off_d = ",        "does not parse"),
    ("vth_fit_w4_off_x = 0.45",    "not printed: vth_fit_w4_off_d"),
], ids=["garbled", "nan", "empty", "other_name"])
def test_bad_ngspice_output(tmp_path, monkeypatch, capsys, vth_line, message):
    deck = small_deck(tmp_path)
    fake_ngspice(tmp_path, monkeypatch, ["body_fit_w4_on_d = 0", "body_fit_w4_off_d = 0", vth_line])
    assert threshold.main([str(deck), "--folder", str(tmp_path / "run")]) == 1
    assert message in capsys.readouterr().err


def test_printed_deck(tmp_path):
    deck = small_deck(tmp_path)
    text = threshold.with_print(deck.read_text(), [("fit_w4_off_d", "n.xfit_w4_off_d.xm1.nsg13_lv_nmos")], deck)
    rows = text.splitlines()
    assert rows[rows.index("op") + 1] == 'echo "vth_fit_w4_off_d = $&@n.xfit_w4_off_d.xm1.nsg13_lv_nmos[vth]"'


# ----------------------------------------------------------------------------
# Built fit deck
# ----------------------------------------------------------------------------

def test_fit_deck_threshold(tmp_path):
    assert DECK.is_file(), f"{DECK} is missing, run make"
    found = threshold.thresholds(DECK, tmp_path / "run")
    assert len(found) == 9
    assert all(0.3 < value < 0.6 for value in found.values())
    assert max(found.values()) - min(found.values()) < 0.01
