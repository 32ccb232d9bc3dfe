# ============================================================================
# test_deck_lvs.py    kit deck stand-in for LVS
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "extract"))

import deck_lvs  # noqa: E402

CELL = "switch_fet_w20"
GDS = ROOT / "build/gds" / f"{CELL}.gds"
NETLIST = ROOT / "build/netlist" / f"{CELL}.spice"


def built():
    for path in (GDS, NETLIST):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")


def relabelled(changes, folder):
    """A copy of the drawn cell with labels renamed, or removed where the new name is None."""
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell(CELL)
    for layer in layout.layer_indexes():
        for shape in list(top.shapes(layer).each()):
            if not shape.is_text() or shape.text_string not in changes:
                continue
            if changes[shape.text_string] is None:
                top.shapes(layer).erase(shape)
            else:
                shape.text_string = changes[shape.text_string]
    path = folder / f"{CELL}.gds"
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------------
# Netlist in the deck's form
# ----------------------------------------------------------------------------

def test_kit_calls_become_elements():
    text = ".subckt c A B VSS\nXM1 A g B VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1\nXR1 g A VSS rhigh w=5e-07 l=3e-06\n.ends\n"
    converted = deck_lvs.deck_netlist(text, "c.spice")
    assert "MM1 A g B VSS sg13_lv_nmos w=2u" in converted
    assert "RR1 g A VSS rhigh w=5e-07" in converted


def test_unknown_subcircuit_fails():
    with pytest.raises(deck_lvs.CheckError, match="does not map"):
        deck_lvs.deck_netlist(".subckt c A B\nX1 A B mystery\n.ends\n", "c.spice")


def test_garbled_netlist_fails():
    with pytest.raises(deck_lvs.CheckError):
        deck_lvs.deck_netlist("this is not a netlist\n", "c.spice")


def test_missing_layout_fails(tmp_path):
    built()
    with pytest.raises(deck_lvs.CheckError, match="missing"):
        deck_lvs.check(tmp_path / "none.gds", NETLIST, CELL, tmp_path / "run")


# ----------------------------------------------------------------------------
# Whole check on the drawn cell
# ----------------------------------------------------------------------------

def test_drawn_cell_matches(tmp_path):
    built()
    assert deck_lvs.check(GDS, NETLIST, CELL, tmp_path) == []


def test_wrong_width_fails(tmp_path):
    built()
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(NETLIST.read_text().replace("w=20u", "w=19u"))
    assert deck_lvs.check(GDS, netlist, CELL, tmp_path / "run")


def test_missing_gate_label_fails(tmp_path):
    built()
    lines = deck_lvs.check(relabelled({"G": None}, tmp_path), NETLIST, CELL, tmp_path / "run")
    assert any("G" in line for line in lines)


def test_untied_isolation_ring_fails(tmp_path):
    built()
    lines = deck_lvs.well_ties(relabelled({"VDD": None}, tmp_path), CELL)
    assert lines == ["no VDD label on metal in the top cell"]


def test_supply_label_on_substrate_ring_fails(tmp_path):
    built()
    lines = deck_lvs.well_ties(relabelled({"VDD": None, "VSS": "VDD"}, tmp_path), CELL)
    assert len(lines) == 1 and "no contact from its NWell ring to VDD" in lines[0]


def test_command_fails_on_missing_netlist(tmp_path, capsys):
    built()
    status = deck_lvs.main(["--gds", str(GDS), "--netlist", str(tmp_path / "none.spice"), "--cell", CELL, "--folder", str(tmp_path)])
    assert status == 1
    assert "FAIL" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Whole switch: subcircuits, rings and labels
# ----------------------------------------------------------------------------

HIERARCHY = """.subckt top A B VDD VSS
XU1 A mid VDD VSS half
XU2 mid B VDD VSS half
.ends
.subckt half IN OUT VDD VSS
XM1 OUT IN VSS body sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XD1 body VDD VSS isolbox l=5u w=5u
.ends
"""


def test_subcircuits_expand_with_instance_names():
    flat = deck_lvs.flat_netlist(HIERARCHY, "h.spice", "top")
    assert flat.splitlines()[0] == ".subckt top A B VDD VSS"
    assert "XXU1_M1 mid A VSS XU1_body sg13_lv_nmos w=2u l=0.13u ng=1 m=1" in flat
    assert "XXU2_D1 XU2_body VDD VSS isolbox l=5u w=5u" in flat
    assert flat.count(".subckt") == 1


@pytest.mark.parametrize("change, message", [
    ("XU1 A mid VDD VSS half", "XU1 A mid VDD half"),
    ("XU1 A mid VDD VSS half", "XU1 A mid VDD VSS half k=2"),
], ids=["nodes", "parameters"])
def test_bad_subcircuit_call_fails(change, message):
    with pytest.raises(deck_lvs.CheckError, match="XU1"):
        deck_lvs.flat_netlist(HIERARCHY.replace(change, message), "h.spice", "top")


def test_missing_top_fails():
    with pytest.raises(deck_lvs.CheckError, match="no .subckt other"):
        deck_lvs.flat_netlist(HIERARCHY, "h.spice", "other")


def test_each_isolbox_ring_on_its_own_net():
    converted = deck_lvs.split_rings(deck_lvs.deck_netlist(deck_lvs.flat_netlist(HIERARCHY, "h.spice", "top"), "h.spice"))
    assert "DXU1_D1 XU1_body DXU1_D1_ring VSS isolbox" in converted
    assert "DXU2_D1 XU2_body DXU2_D1_ring VSS isolbox" in converted


def test_child_labels_dropped(tmp_path):
    built()
    layout = db.Layout()
    layout.read(str(GDS))
    parent = layout.create_cell("parent")
    parent.insert(db.CellInstArray(layout.cell(CELL).cell_index(), db.Trans()))
    source = tmp_path / "parent.gds"
    layout.write(str(source))
    written = deck_lvs.top_labels(source, "parent", tmp_path / "labels.gds")
    result = db.Layout()
    result.read(str(written))
    texts = [shape.text_string for index in result.layer_indexes() for shape in result.cell(CELL).shapes(index).each()
             if shape.is_text() and result.get_info(index).datatype == 25 and result.get_info(index).layer == 8]
    assert texts == []


def test_whole_switch_rings_tied_through_vias(tmp_path):
    top = ROOT / "build/gds/tr_switch.gds"
    if not top.is_file():
        pytest.fail(f"{top} is missing; run make first")
    assert deck_lvs.well_ties(top, "tr_switch") == []
    layout = db.Layout()
    layout.read(str(top))
    cell = layout.cell("tr_switch")
    for index in layout.layer_indexes():
        for shape in list(cell.shapes(index).each()):
            if shape.is_text() and shape.text_string == "VDD":
                shape.text_string = "VDDX"
    renamed = tmp_path / "renamed.gds"
    layout.write(str(renamed))
    assert deck_lvs.well_ties(renamed, "tr_switch") == ["no VDD label on metal in the top cell"]
