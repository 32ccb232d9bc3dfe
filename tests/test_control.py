# ============================================================================
# test_control.py    static current bench on the extracted switch
# ============================================================================

from pathlib import Path

import pytest

from bonpole import lines, ngspice

ROOT      = Path(__file__).resolve().parents[1]
DECK      = ROOT / "build/benches/control.spice"
LINES     = ROOT / "build/extract/tr_switch.lines.toml"
SCHEMATIC = ROOT / "build/netlist/tr_switch.spice"
EXTRACTED = ROOT / "build/extract/tr_switch.spice"
MODEL     = ROOT / "models/inductor2.lib"
LIMITS    = ROOT / "signoff/tr_switch.limits.toml"

# Each supply's branch current, printed beside the deck's own figures
# ngspice echoes six digits, so the figure and each raw current carry up to
# 5e-6 of rounding
PRINTED = 1e-5
RAW = "\n".join(f'echo "raw_{name} = $&i({name})"' for name in ("vdd", "ven", "vddr", "venr"))


def built(path):
    assert path.is_file(), f"{path} is missing, run make"
    return path


def run(tmp_path, corner_name, temp):
    corners, _ = ngspice.read_limits(LIMITS)
    corner = next(corner for corner in corners if corner.name == corner_name)
    deck = tmp_path / "control.spice"
    deck.write_text(built(DECK).read_text().replace(".endc", RAW + "\n.endc"))
    environment = lines.own_environment(tmp_path, built(EXTRACTED), corner, temp, MODEL)
    result = lines.bench(deck, built(LINES), built(SCHEMATIC), environment)
    assert result.withheld is None
    return {name: float(value) for name, value in result.values}


@pytest.mark.parametrize("point", [("tt", 27.0), ("ff", 125.0)], ids=["tt27", "ff125"])
def test_figure_from_the_branch_currents(tmp_path, point):
    found = run(tmp_path, *point)
    transmit = (abs(found["raw_vdd"]) + abs(found["raw_ven"])) * 1e6
    receive = (abs(found["raw_vddr"]) + abs(found["raw_venr"])) * 1e6
    assert found["i_transmit_ua"] == pytest.approx(transmit, rel=PRINTED)
    assert found["i_receive_ua"] == pytest.approx(receive, rel=PRINTED)
    assert found["i_static_ua"] == pytest.approx(max(transmit, receive), rel=PRINTED)


def test_leakage_rises_with_temperature(tmp_path):
    (tmp_path / "cold").mkdir()
    (tmp_path / "hot").mkdir()
    cold, hot = run(tmp_path / "cold", "tt", -40.0), run(tmp_path / "hot", "tt", 125.0)
    assert hot["i_static_ua"] > 3 * cold["i_static_ua"]
