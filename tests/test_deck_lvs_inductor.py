# ============================================================================
# test_deck_lvs_inductor.py    kit deck stand-in on the resonator cell
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "extract"))

import deck_lvs  # noqa: E402

CELL    = "resonator_w60"
GDS     = ROOT / "build/gds" / f"{CELL}.gds"
NETLIST = ROOT / "build/netlist" / f"{CELL}.spice"

INDUCTOR = "XL1 P N VSS inductor2 w=3e-06 s=2.1e-06 d=3.6e-05 nr_r=2"
CAP      = "XC1 P N cap_cmim w=3.505e-06 l=3.505e-06 m=1"


def built():
    for path in (GDS, NETLIST):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")


def changed(folder, old, new):
    """A copy of the resonator's netlist with one line replaced."""
    built()
    text = NETLIST.read_text()
    assert text.count(old) == 1
    path = folder / f"{CELL}.spice"
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------------
# Netlist in the deck's form
# ----------------------------------------------------------------------------

def test_inductor_becomes_deck_inductor():
    converted = deck_lvs.deck_netlist(f".subckt r P N VSS\n{INDUCTOR}\n.ends\n", "r.spice").splitlines()
    assert converted[1] == "LL1 P N VSS inductor w=3e-06 s=2.1e-06 d=3.6e-05 nr_r=2"


def test_cap_becomes_capacitor():
    converted = deck_lvs.deck_netlist(f".subckt r P N\n{CAP}\n.ends\n", "r.spice").splitlines()
    assert converted[1] == "CC1 P N cap_cmim w=3.505e-06 l=3.505e-06 m=1"


def test_isolbox_netlist_is_isolated():
    text = ".subckt c D S VDD VSS\nXD1 body VDD VSS isolbox w=1.138e-05 l=9.7e-06\n.ends\n"
    assert deck_lvs.isolated(deck_lvs.deck_netlist(text, "c.spice"))


def test_resonator_is_not_isolated():
    built()
    assert not deck_lvs.isolated(deck_lvs.deck_netlist(NETLIST.read_text(), str(NETLIST)))
    assert not deck_lvs.isolated(NETLIST.read_text())


def test_xschem_form_of_the_switch_cell_is_isolated():
    """The PASS line reads the xschem netlist, whose isolbox is an X element."""
    netlist = ROOT / "build/netlist/switch_fet_w60.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    assert deck_lvs.isolated(netlist.read_text())


# ----------------------------------------------------------------------------
# Kit deck on the drawn resonator
# ----------------------------------------------------------------------------

def test_drawn_resonator_matches(tmp_path):
    built()
    assert deck_lvs.check(GDS, NETLIST, CELL, tmp_path) == []


def test_swapped_inductor_fails(tmp_path):
    netlist = changed(tmp_path, INDUCTOR, INDUCTOR.replace("P N VSS", "N P VSS"))
    lines = deck_lvs.check(GDS, netlist, CELL, tmp_path / "run")
    assert f"{CELL} does not match (NoMatch)" in lines


def test_wider_cap_fails(tmp_path):
    netlist = changed(tmp_path, CAP, CAP.replace("w=3.505e-06", "w=3.8555e-06"))
    lines = deck_lvs.check(GDS, netlist, CELL, tmp_path / "run")
    assert f"{CELL} does not match (NoMatch)" in lines
    assert any(line.startswith("device ") and line.endswith(" against C1 in the schematic") for line in lines)
