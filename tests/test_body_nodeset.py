# ============================================================================
# test_body_nodeset.py    false body state of the 60 um switch device
# ============================================================================

from pathlib import Path

import pytest

from bonpole.ngspice import run

ROOT    = Path(__file__).parent.parent
CASES   = Path(__file__).parent / "cases" / "body_nodeset"
NETLIST = ROOT / "build" / "netlist" / "switch_fet_w60.spice"


def body_voltage(deck, folder):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run make first")
    text = (CASES / deck).read_text().replace("CELL_NETLIST", str(NETLIST))
    return run(text, folder, wanted=["body_v"])["body_v"]


def test_free_body_falls_below_ground(tmp_path):
    assert body_voltage("body_free.spice", tmp_path / "free") < -1.0


def test_nodeset_holds_body_at_ground(tmp_path):
    assert abs(body_voltage("body_nodeset.spice", tmp_path / "nodeset")) < 0.05
