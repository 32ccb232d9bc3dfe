# ============================================================================
# test_rescale.py    sized switch devices in a built extraction
# ============================================================================

from pathlib import Path

import pytest

from bonpole import rescale, tomlfile

ROOT    = Path(__file__).resolve().parents[1]
SIZING  = ROOT / "designs/tr_switch/sizing.toml"
REDUCED = ROOT / "build/extract/tr_switch.spice"

# Three drawn fingers of XTS, two of XTH, and an inverter device on VSS
NETLIST = """* small switch
.subckt tr_switch ANT TX RX TXEN VDD VSS
X$1 ANT.P1.nSD g1 TX.P1.nSD XTS_body sg13_lv_nmos w=6e-06 l=1.3e-07 ng=3 pre_layout=0 m=0.333333333333
X$2 TX.P2.nSD g2 ANT.P1.nSD XTS_body sg13_lv_nmos w=6e-06 l=1.3e-07 ng=3 pre_layout=0 m=0.333333333333
X$3 ANT.P3.nSD g3 TX.P2.nSD XTS_body sg13_lv_nmos w=6e-06 l=1.3e-07 ng=3 pre_layout=0 m=0.333333333333
X$4 TX.P4.nSD h1 VSS.P1.nSD \\XTH_body sg13_lv_nmos w=4e-06 l=1.3e-07 ng=2 pre_layout=0 m=0.5
X$5 VSS.P2.nSD h2 TX.P4.nSD \\XTH_body sg13_lv_nmos w=4e-06 l=1.3e-07 ng=2 pre_layout=0 m=0.5
X$6 txen_b TXEN VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 ng=1 pre_layout=0 m=1
R1 ANT ANT.P1.nSD 0.1
.ends tr_switch
"""


def sizing(tmp_path, counts):
    """A sizing file of XTS and XTH with the given finger counts."""
    table = tomlfile.read(SIZING)
    devices = [entry for entry in table["device"] if entry["instance"] in counts]
    for entry in devices:
        entry["fingers"] = counts[entry["instance"]]
        entry["width_um"] = 2.0 * entry["fingers"]
    table["device"] = devices
    path = tmp_path / "sizing.toml"
    tomlfile.write(path, table, "# sizing.toml    test copy")
    return path


def rows(text, body):
    return [row for row in text.splitlines() if f"{body}_body sg13_lv_nmos" in row]


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [1, 6])
def test_fewer_and_more_fingers_by_hand(tmp_path, fingers):
    text, changes = rescale.rescale(NETLIST, rescale.devices(sizing(tmp_path, {"XTS": fingers, "XTH": 2})))
    for row in rows(text, "XTS"):
        assert f"w={fingers * 2e-6:.6g}" in row.split() and f"ng={fingers}" in row.split()
        assert "m=0.333333333333" in row.split()
    assert rows(text, "XTH") == rows(NETLIST, "XTH")
    assert changes == [("XTH", 2, 2), ("XTS", 3, fingers)]


def test_other_lines_unchanged(tmp_path):
    text, _ = rescale.rescale(NETLIST, rescale.devices(sizing(tmp_path, {"XTS": 6, "XTH": 5})))
    kept = [row for row in NETLIST.splitlines() if "_body" not in row]
    assert [row for row in text.splitlines() if "_body" not in row] == kept


def test_twice_gives_the_same(tmp_path):
    sized = rescale.devices(sizing(tmp_path, {"XTS": 6, "XTH": 5}))
    once, _ = rescale.rescale(NETLIST, sized)
    back, changes = rescale.rescale(once, rescale.devices(sizing(tmp_path, {"XTS": 3, "XTH": 2})))
    assert back == NETLIST and changes == [("XTH", 5, 2), ("XTS", 6, 3)]


def test_built_extraction_at_its_own_sizing_is_unchanged():
    if not REDUCED.is_file():
        pytest.fail(f"{REDUCED} is missing, run make first")
    text = REDUCED.read_text()
    again, changes = rescale.rescale(text, rescale.devices(SIZING), str(REDUCED))
    assert again.splitlines() == text.splitlines()
    assert {name for name, before, after in changes if before == after} == {"XTS", "XTH", "XRS", "XRH1", "XRH2"}


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

def test_device_without_slices_fails(tmp_path):
    with pytest.raises(rescale.RescaleError, match="holds no sg13_lv_nmos on the body of XRS"):
        rescale.rescale(NETLIST, rescale.devices(sizing(tmp_path, {"XTS": 3, "XTH": 2, "XRS": 4})))


def test_device_not_sized_fails(tmp_path):
    with pytest.raises(rescale.RescaleError, match="xth are not in the sizing"):
        rescale.rescale(NETLIST, rescale.devices(sizing(tmp_path, {"XTS": 3})))


@pytest.mark.parametrize("before, after, message", [
    ("ng=2 pre_layout=0 m=0.5\nX$5", "ng=2 pre_layout=0 m=0.25\nX$5", "not one of 2 slices"),
    ("ng=2 pre_layout=0 m=0.5\nX$5", "ng=3 pre_layout=0 m=0.5\nX$5", "differ in their finger count"),
    ("w=4e-06 l=1.3e-07 ng=2 pre_layout=0 m=0.5\nX$5", "l=1.3e-07 ng=2 pre_layout=0 m=0.5\nX$5", "needs w, ng and m"),
    ("\\XTH_body sg13_lv_nmos w=4e-06 l=1.3e-07 ng=2 pre_layout=0 m=0.5\nX$5",
     "sg13_lv_nmos w=4e-06 l=1.3e-07 ng=2 pre_layout=0 m=0.5\nX$5", "no sg13_lv_nmos with four terminals"),
])
def test_garbled_slices_fail(tmp_path, before, after, message):
    garbled = NETLIST.replace(before, after, 1)
    assert garbled != NETLIST
    with pytest.raises(rescale.RescaleError, match=message):
        rescale.rescale(garbled, rescale.devices(sizing(tmp_path, {"XTS": 3, "XTH": 2})))


def test_sizing_without_devices_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text('frequency_hz = 3.9e10\n')
    with pytest.raises(rescale.RescaleError, match="no \\[\\[device\\]\\] tables"):
        rescale.devices(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(rescale.RescaleError, match="cannot read the extraction"):
        rescale.rescale_files(sizing(tmp_path, {"XTS": 3, "XTH": 2}), [tmp_path / "absent.spice"])


def test_files_carry_one_note(tmp_path):
    path = tmp_path / "tr_switch.spice"
    path.write_text(NETLIST)
    sized = sizing(tmp_path, {"XTS": 6, "XTH": 2})
    rescale.rescale_files(sized, [path])
    rescale.rescale_files(sized, [path])
    notes = [row for row in path.read_text().splitlines() if row.startswith(rescale.HEADER)]
    assert notes == [f"{rescale.HEADER} {sized}: XTH 2 to 2 fingers, XTS 6 to 6 fingers"]
