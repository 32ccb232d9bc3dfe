# ============================================================================
# test_lines.py    line inductances in the extracted switch
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bonpole import lines
from bonpole.lines import Line, Lines, LinesError

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests/cases/lines"
BENCH     = ROOT / "benches/sparam/extracted.py"
GOOD      = (CASES / "good.toml").read_text()
EXTRACTED = (CASES / "extracted.spice").read_text()
OMEGA     = 2 * math.pi * 39e9


def entry(name, inductance_ph, *terminals):
    return Line(name, "lead", "TopMetal2", 30.0, 3.0, 0.0, inductance_ph, terminals)


def lines_of(*entries):
    return Lines(Path("case.toml"), "tr_switch", entries)


def schematic():
    return lines.flatten(CASES / "schematic.spice")


def inserted(*entries, leave_out=(), text=EXTRACTED):
    return lines.insert(text, lines_of(*entries), schematic(), leave_out, "extracted.spice")


def inductors(text):
    """{old node: (new node, henry)} of the inserted inductors."""
    found = {}
    for row in text.splitlines():
        words = row.split()
        if words and words[0].startswith("Lline_"):
            found[words[2]] = (words[1], float(words[3].rstrip("p")) * 1e-12)
    return found


def nodes(text, name):
    for row in text.splitlines():
        words = row.split()
        if words and words[0] == name:
            return words[1:]
    raise AssertionError(f"no {name} in the netlist")


def written(tmp_path, text):
    path = tmp_path / "lines.toml"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Lines file
# ----------------------------------------------------------------------------

def test_good_file():
    read = lines.read(CASES / "good.toml")
    assert read.cell == "tr_switch"
    assert [line.name for line in read.entries] == ["ant", "branch_tx", "tank_tx", "ground_tx_shunt"]
    ground = read.entries[3]
    assert (ground.kind, ground.metal, ground.length_um, ground.inductance_ph) == ("ground", "TopMetal1", 20.0, 7.35)
    assert ground.terminals == ("XRH.S", "XQ.N")
    assert read.entries[1].spacing_um == 6.0


def test_missing_file(tmp_path):
    with pytest.raises(LinesError, match=re.escape(f"{tmp_path / 'none.toml'}: cannot read")):
        lines.read(tmp_path / "none.toml")


def test_garbled_file():
    with pytest.raises(LinesError, match=r"garbled\.toml: not a TOML file"):
        lines.read(CASES / "garbled.toml")


@pytest.mark.parametrize("old, new, message", [
    ('cell      = "tr_switch"',       'cell      = "switch_fet_w60"',     "cell is 'switch_fet_w60'"),
    ("area_um2  = 130355.0",          "area_um2  = 0.0",                  "area_um2 = 0.0 is not a positive number"),
    ("length_um     = 240.0",         "length_um     = 0.0",              r"line 1 \(ant\) has length_um = 0.0, not a positive number"),
    ("length_um     = 240.0",         "length_um     = -1.0",             "length_um = -1.0, not a positive number"),
    ("length_um     = 240.0",         'length_um     = "240"',            "length_um = '240', not a number"),
    ("width_um      = 10.0",          "width_um      = 0",                "width_um = 0, not a positive number"),
    ("inductance_ph = 197.8",         "inductance_ph = -0.001",           "inductance_ph = -0.001, not a positive number"),
    ("inductance_ph = 197.8",         "inductance_ph = true",             "inductance_ph = True, not a number"),
    ("inductance_ph = 197.8",         "inductance_ph = nan",              "inductance_ph = nan, not a number"),
    ('kind          = "line"',        'kind          = "wire"',           "kind 'wire'"),
    ('metal         = "TopMetal2"',   'metal         = "TopMetal3"',      "metal 'TopMetal3'"),
    ('terminals     = ["ANT"]',       "terminals     = []",               "has no terminals"),
    ('terminals     = ["ANT"]',       'terminals     = "ANT"',            "has no terminals"),
    ('terminals     = ["ANT"]',       'terminals     = ["ANT", "ant"]',   "terminal ANT twice"),
    ('terminals     = ["ANT"]',       'terminals     = ["XQ.P "]',        "terminal 'XQ.P '"),
    ("spacing_um    = 0.0",           "spacing_um    = 0.001",            "is a line with spacing_um = 0.001"),
    ("spacing_um    = 6.0",           "spacing_um    = -0.001",           r"line 2 \(branch_tx\) has spacing_um = -0.001, less than 0"),
    ('name          = "tank_tx"',     'name          = "ant"',            "line name ant is used twice"),
    ('name          = "tank_tx"',     'name          = "tank tx"',        "name 'tank tx'"),
    ('name          = "tank_tx"',     'name          = "tank_tx"\ncolour = "red"', "unknown key colour"),
    ('cell      = "tr_switch"',       'cell      = "tr_switch"\nversion = 2', "unknown key version"),
])
def test_bad_field(tmp_path, old, new, message):
    path = written(tmp_path, GOOD.replace(old, new, 1))
    with pytest.raises(LinesError, match=re.escape(str(path)) + ".*" + message):
        lines.read(path)


@pytest.mark.parametrize("key", lines.KEYS)
def test_missing_key(tmp_path, key):
    text = re.sub(rf"(?m)^{key:<13} = .*\n", "", GOOD, count=1)
    with pytest.raises(LinesError, match=rf"line 1 \(?.*has no {key}"):
        lines.read(written(tmp_path, text))


def test_no_tables(tmp_path):
    with pytest.raises(LinesError, match="no \\[\\[line\\]\\] tables"):
        lines.read(written(tmp_path, GOOD.split("[[line]]")[0]))


def test_smallest_values_pass(tmp_path):
    text = GOOD.replace("length_um     = 240.0", "length_um     = 0.001", 1).replace("width_um      = 10.0", "width_um      = 0.001", 1)
    text = text.replace("inductance_ph = 197.8", "inductance_ph = 0.001", 1).replace("spacing_um    = 6.0", "spacing_um    = 0.0", 1)
    read = lines.read(written(tmp_path, text))
    assert (read.entries[0].length_um, read.entries[0].width_um, read.entries[0].inductance_ph) == (0.001, 0.001, 0.001)
    assert read.entries[1].spacing_um == 0.0


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def test_flat_devices():
    devices = {device.path: device for device in schematic().devices}
    assert devices["XTS.XM1"].model == "sg13_lv_nmos"
    assert devices["XTS.XM1"].nets == ("ANT", "XTS_gate", "TX", "XTS_body")
    assert devices["XRH.XR1"].nets == ("XRH_gate", "txen_t", "VSS")
    assert devices["XQ.XL1"].pins == ("la", "lb", "sub")
    assert devices["XMN1"].nets == ("txen_t", "TXEN", "VSS", "VSS")
    assert len(devices) == 13


def test_instance_pin_reaches_its_own_net():
    flat = schematic()
    paths = lambda found: [(flat.devices[index].path, flat.devices[index].pins[pin]) for index, pin in found]
    assert paths(flat.resolve("XQ.P")) == [("XQ.XL1", "la"), ("XQ.XC1", "p")]
    assert paths(flat.resolve("XQ.N")) == [("XQ.XL1", "lb"), ("XQ.XC1", "n")]
    assert paths(flat.resolve("XRH.S")) == [("XRH.XM1", "s")]
    assert paths(flat.resolve("XQ.XL1.LA")) == [("XQ.XL1", "la")]
    assert flat.resolve("ant") == "ANT"


@pytest.mark.parametrize("terminal, message", [
    ("XZZ.D",       "XZZ.D names no device or top-level instance"),
    ("XTS.Q",       "XTS has the pins G D S VDD VSS, not Q"),
    ("XTS.XM1.q",   r"XTS.XM1 \(sg13_lv_nmos\) has the pins d g s b, not q"),
    ("RFIN",        "RFIN is no port of tr_switch"),
])
def test_unknown_terminal(terminal, message):
    with pytest.raises(LinesError, match=message):
        schematic().resolve(terminal)


def test_built_schematic():
    flat = lines.flatten(ROOT / "build/netlist/tr_switch.spice")
    paths = lambda found: [(flat.devices[index].path, flat.devices[index].pins[pin]) for index, pin in found]
    assert paths(flat.resolve("XRH1.S")) == [("XRH1.XM1", "s")]
    assert paths(flat.resolve("XQR1.P")) == [("XQR1.XL1", "la"), ("XQR1.XC1", "p")]
    assert {device.path: device.nets for device in flat.devices}["XRH1.XM1"] == ("rx_mid", "XRH1_gate", "VSS", "XRH1_body")


def test_missing_schematic(tmp_path):
    with pytest.raises(LinesError, match=re.escape(f"{tmp_path / 'none.spice'}: cannot read netlist")):
        lines.flatten(tmp_path / "none.spice")


# ----------------------------------------------------------------------------
# Insertion
# ----------------------------------------------------------------------------

def test_three_fingers_get_three_inductors():
    text = inserted(entry("branch", 30.0, "XTS.D"))
    added = inductors(text)
    assert sorted(added) == ["ANT.P0.nSD", "ANT.P1.nSD", "ANT.P2.nSD"]
    assert all(value == pytest.approx(90e-12, rel=1e-6, abs=0) for _, value in added.values())
    assert nodes(text, "X$5")[0] == added["ANT.P0.nSD"][0]
    assert nodes(text, "X$6")[:3] == ["TX.P0.nSD", r"\$5.P2.GatPoly", added["ANT.P1.nSD"][0]]
    assert nodes(text, "X$7")[0] == added["ANT.P2.nSD"][0]


def test_shared_pieces_get_one_inductor_each():
    added = inductors(inserted(entry("branch", 30.0, "XTS.S")))
    assert sorted(added) == ["TX.P0.nSD", "TX.P1.nSD"]
    assert all(value == pytest.approx(60e-12, rel=1e-6, abs=0) for _, value in added.values())


def test_port_terminal():
    text = inserted(entry("ant", 197.8, "ANT"))
    assert re.search(r"(?m)^\.subckt tr_switch ANT__line1 TX RX TXEN VDD VSS$", text)
    assert inductors(text) == {"ANT": ("ANT__line1", pytest.approx(197.8e-12, rel=1e-6, abs=0))}
    assert "Rext_1 ANT ANT.$1.TopMetal2 0.05" in text


def test_resonator_pins_join_and_return_to_the_coil_pin():
    """The coil and the cap of one resonator meet before its P lead, so the lead is one inductor of its own value
    that both pins share, returned to the coil pin's node and not through the cap's MIM contact."""
    text = inserted(entry("tank", 21.0, "XQ.P"))
    added = inductors(text)
    assert sorted(added) == ["TX"]
    new, henry = added["TX"]
    assert henry == pytest.approx(21e-12, rel=1e-6, abs=0)
    assert nodes(text, "X$11")[0] == nodes(text, "X$12")[0] == new
    assert "Rext_9 TX TX.P3.MIM 2.4" in text


def test_resonator_leads_in_the_layout_order():
    """P lead, N strap, cap lead and port leads, as the layout writes them: the tank's loop holds the cap lead
    alone, and the other three lie outside it as one inductor each."""
    text = inserted(entry("p_lead", 3.0, "XQ.P"), entry("n_strap", 19.0, "XQ.N"), entry("cap", 2.0, "XQ.XL1.la"),
                    entry("ports", 1.0, "XQ.P"))
    coil, cap = nodes(text, "X$11"), nodes(text, "X$12")
    assert series_to(text, coil[0], cap[0]) == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert series_to(text, cap[0], "TX") == pytest.approx(4e-12, rel=1e-6, abs=0)
    assert coil[1] == cap[1]
    assert series_to(text, cap[1], "VSS") == pytest.approx(19e-12, rel=1e-6, abs=0)
    assert len(inductors(text)) == 4


def test_joined_pins_without_one_return_fail(tmp_path):
    """A cell port on two devices whose pins, neither a capacitor's, lie on two extracted nodes."""
    path = tmp_path / "schematic.spice"
    path.write_text((CASES / "schematic.spice").read_text().replace(
        "XC1 P N cap_cmim w=1.875e-06 l=1.875e-06 m=1", "XC1 P N VSS rhigh w=5e-07 l=3.275e-06 m=1 b=0"))
    netlist_text = EXTRACTED.replace("X$12 TX.P3.MIM VSS.P3.Metal5 cap_cmim w=1.875e-06 l=1.875e-06 m=1",
                                     "X$12 TX.P3.MIM VSS.P3.Metal5 VSS rhigh w=5e-07 l=3.275e-06 ps=0 b=0 m=1")
    with pytest.raises(LinesError, match=r"line tank: terminal XQ.P joins 2 devices whose pins other than a "
                                         r"capacitor's lie on 2 nodes \(TX, TX.P3.MIM\)"):
        lines.insert(netlist_text, lines_of(entry("tank", 21.0, "XQ.P")), lines.flatten(path), (), "extracted.spice")


def test_good_file_inserted():
    text = lines.insert(EXTRACTED, lines.read(CASES / "good.toml"), schematic(), (), "extracted.spice")
    names = [row.split()[0] for row in text.splitlines() if row.startswith("Lline_")]
    assert names == ["Lline_ant_1", "Lline_branch_tx_1", "Lline_branch_tx_2", "Lline_branch_tx_3", "Lline_tank_tx_1",
                     "Lline_ground_tx_shunt_1", "Lline_ground_tx_shunt_2"]
    ground = {old: value for old, (_, value) in inductors(text).items() if old.startswith("VSS")}
    strap = pytest.approx(2 * 7.35e-12, rel=1e-6, abs=0)
    assert ground == {"VSS.P1.nSD": strap, "VSS": strap}


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_lines_either_order(reverse):
    pair = [entry("bleed", 40.0, "XRB.1"), entry("buffer", 90.0, "XMN1.d")]
    text = inserted(*(pair[::-1] if reverse else pair))
    added = inductors(text)
    assert added["ANT.P3.GatPoly"][1] == pytest.approx(40e-12, rel=1e-6, abs=0)
    assert added["txen_t.P2.nSD"][1] == pytest.approx(90e-12, rel=1e-6, abs=0)
    assert nodes(text, "X$13")[0] == added["ANT.P3.GatPoly"][0]
    assert nodes(text, "X$14")[0] == added["txen_t.P2.nSD"][0]


def test_other_text_unchanged():
    text = inserted(entry("branch", 30.0, "XTS.D"), entry("ant", 197.8, "ANT"))
    before = [row for row in EXTRACTED.splitlines() if not row.startswith(("X$5 ", "X$6 ", "X$7 ", ".subckt tr_switch"))]
    after = [row for row in text.splitlines() if not row.startswith(("X$5 ", "X$6 ", "X$7 ", ".subckt tr_switch", "Lline_", "* lines of"))]
    assert before == after


def test_leave_out():
    text = inserted(entry("branch", 30.0, "XTS.D"), entry("ant", 197.8, "ANT"), leave_out=["ant"])
    assert sorted(inductors(text)) == ["ANT.P0.nSD", "ANT.P1.nSD", "ANT.P2.nSD"]
    with pytest.raises(LinesError, match="case.toml: no line tank to leave out"):
        inserted(entry("ant", 197.8, "ANT"), leave_out=["tank"])


@pytest.mark.parametrize("terminals, message", [
    (("XMP1.d",),              r"line bad: terminal XMP1.d: XMP1 \(sg13_lv_pmos on txen_t TXEN VDD VDD\) matches no device of extracted.spice"),
    (("XZZ.D",),               "line bad: terminal XZZ.D names no device"),
    (("XTS.G",),               r"line bad: terminal XTS.G: XTS.XR1 .* matches 2 devices of extracted.spice"),
    (("XQ.P", "XQ.XL1.la"),    r"line bad: terminals XQ.P and XQ.XL1.la both reach X\$11 pin la of XQ.XL1"),
])
def test_terminal_fails(terminals, message):
    with pytest.raises(LinesError, match="case.toml: " + message):
        inserted(entry("bad", 10.0, *terminals))


def series_to(text, node, end):
    """Inductance from a node back to an end node along the inserted inductors."""
    added, total = inductors(text), 0.0
    olds = {new: (old, value) for old, (new, value) in added.items()}
    while node != end:
        node, value = olds[node]
        total += value
    return total


@pytest.mark.parametrize("reverse", [False, True])
def test_two_lines_on_one_terminal_in_series(reverse):
    pair = [entry("pin", 21.0, "XQ.P"), entry("coil", 10.0, "XQ.XL1.la")]
    text = inserted(*(pair[::-1] if reverse else pair))
    assert series_to(text, nodes(text, "X$11")[0], "TX") == pytest.approx(31e-12, rel=1e-6, abs=0)
    assert series_to(text, nodes(text, "X$12")[0], "TX") == pytest.approx(21e-12, rel=1e-6, abs=0)


def test_device_that_two_schematic_devices_fit():
    text = "\n".join(row for row in EXTRACTED.splitlines() if not row.startswith("X$9 "))
    with pytest.raises(LinesError, match=r"terminal XTS.G: the devices of extracted.spice on .* fit both XTS.XR1 and XRH.XR1"):
        inserted(entry("gate", 10.0, "XTS.G"), text=text)


def test_new_node_clash():
    text = EXTRACTED.replace("Cext_3 TX VSS 0.8f", "Cext_3 TX ANT__line1 0.8f")
    with pytest.raises(LinesError, match="extracted.spice: the node ANT__line1 for line ant"):
        inserted(entry("ant", 197.8, "ANT"), text=text)


def test_netlist_without_cell():
    with pytest.raises(LinesError, match="extracted.spice: no .subckt tr_switch"):
        inserted(entry("ant", 197.8, "ANT"), text=EXTRACTED.replace("tr_switch", "tr_switch_old"))


# ----------------------------------------------------------------------------
# Bench deck
# ----------------------------------------------------------------------------

def test_deck_built():
    text = lines.deck((CASES / "leg_deck.spice").read_text(), "header.spice", "netlist.spice", source="leg_deck.spice")
    rows = text.splitlines()
    assert rows[0] == "impedance of the leg cell into ANT at 39 GHz"
    assert rows[1] == f'.include "{Path("header.spice").resolve()}"'
    assert rows[2] == f'.include "{Path("netlist.spice").resolve()}"'
    assert rows[-1] == ".end"
    assert "vdd=1.2" not in text and ".param" not in text
    assert not re.search(r"(?im)^\.(subckt|ends)", text)
    assert "xdut.xr.body" not in text
    assert text.count("xdut.xr_body") == 2
    assert "VDD vdd 0 {vdd}" in text and ".control" in text and ".endc" in text


def test_deck_keeps_other_parameters():
    deck = (CASES / "leg_deck.spice").read_text().replace(".param vdd=1.2", ".param gain=3 vdd = 1.2\n+ bias=0.4")
    text = lines.deck(deck, "header.spice", "netlist.spice")
    assert re.search(r"(?m)^\.param gain=3 +bias=0\.4$", text)


def test_built_sparam_deck():
    text = lines.deck((ROOT / "build/benches/sparam.spice").read_text(), "header.spice", "netlist.spice")
    assert len(re.findall(r"v\(x(transmit|receive)\.x(ts|th|rs|rh1|rh2)_body\)", text)) == 20
    assert ".body" not in text and "vdd=" not in text
    assert not re.search(r"(?im)^\.(subckt|ends)", text)


def test_deck_with_open_subcircuit():
    deck = (CASES / "leg_deck.spice").read_text().replace(".ends\n.end", ".end")
    with pytest.raises(LinesError, match="leg_deck.spice: .subckt leg has no .ends"):
        lines.deck(deck, "header.spice", "netlist.spice", source="leg_deck.spice")


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------

def run_bench(tmp_path, *extra, deck=CASES / "leg_deck.spice", lines_file=CASES / "leg.toml", netlist=CASES / "leg_extracted.spice"):
    folder = tmp_path / "run"
    folder.mkdir()
    env = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    env |= {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(CASES / "leg_header.spice"), "SIGNOFF_DIR": str(folder)}
    command = [sys.executable, BENCH, "--deck", deck, "--lines", lines_file, "--schematic", CASES / "leg_schematic.spice", *extra]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def printed(done):
    return {name: float(value) for name, value in (row.split(" = ") for row in done.stdout.splitlines() if " = " in row)}


def leg_impedance(port_ph=100.0, leg_ph=200.0, middle_ph=50.0):
    # three fingers of 450 ohm with 0.3 ohm at each end, each behind 3 L of both leads
    finger = 0.3 + 450 + 0.3 + 1j * OMEGA * 3 * (leg_ph + middle_ph) * 1e-12
    return 1j * OMEGA * port_ph * 1e-12 + finger / 3 + 0.2 + 50 + 0.1


@pytest.mark.parametrize("leave_out, expected", [
    ((),                    leg_impedance()),
    (("--leave-out", "ant"), leg_impedance(port_ph=0.0)),
])
def test_impedance_by_hand(tmp_path, leave_out, expected):
    done = run_bench(tmp_path, *leave_out)
    assert done.returncode == 0, done.stderr
    values = printed(done)
    assert values["z_re"] == pytest.approx(expected.real, rel=0.01)
    assert values["z_im"] == pytest.approx(expected.imag, rel=0.01)
    assert values["supply_v"] == pytest.approx(1.0)
    assert values["body_xdut_xr"] == 0.0


@pytest.mark.parametrize("output, message", [
    ("z_re = 200.5\nz_im = 85.7 ohm\n", "figure line 'z_im = 85.7 ohm' does not parse"),
    ("z_re = 200.5\nz_im = nan\n",      "figure z_im is nan"),
    ("z_re = 200.5\nz_re = 200.5\n",    "figure z_re is printed twice"),
    ("z_re = 200.5\n",                  "ngspice printed no body_xdut_xr, supply_v, z_im"),
])
def test_figure_output_fails(output, message):
    with pytest.raises(LinesError, match="leg_deck.spice: " + message):
        lines.figures(output, (CASES / "leg_deck.spice").read_text(), "leg_deck.spice", "leg_deck.log")


def test_withheld_figures_fail(tmp_path):
    deck = tmp_path / "withheld.spice"
    deck.write_text((CASES / "leg_deck.spice").read_text().replace(
        'echo "z_im = $&z_im"', 'echo "figures withheld, bodies off ground: xdut.xr.body"').replace('echo "z_re = $&z_re"', ""))
    done = run_bench(tmp_path, deck=deck)
    assert done.returncode == 1
    assert "body_xdut_xr = 0" in done.stdout
    assert "figures withheld, bodies off ground: xdut.xr_body" in done.stdout


def test_figure_not_printed_fails(tmp_path):
    deck = tmp_path / "quiet.spice"
    deck.write_text((CASES / "leg_deck.spice").read_text().replace('echo "z_im = $&z_im"', 'if 1 = 0\necho "z_im = $&z_im"\nend'))
    done = run_bench(tmp_path, deck=deck)
    assert done.returncode == 1
    assert "quiet_lines.spice: ngspice printed no z_im" in done.stderr


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.spice"
    deck.write_text((CASES / "leg_deck.spice").read_text().replace("real(v(ant))", "real(v(nowhere))"))
    done = run_bench(tmp_path, deck=deck)
    assert done.returncode == 1
    assert "broken_lines.spice: ngspice reported" in done.stderr


@pytest.mark.parametrize("change, message", [
    ({"lines_file": CASES / "none.toml"},         "none.toml: cannot read"),
    ({"lines_file": CASES / "garbled.toml"},      "garbled.toml: not a TOML file"),
    ({"netlist": CASES / "none.spice"},           "none.spice: cannot read netlist"),
    ({"netlist": CASES / "good.toml"},            "good.toml: no .subckt tr_switch"),
    ({"netlist": CASES / "extracted.spice"},      r"leg.toml: line leg: terminal XR.A: XR.XR1 \(rhigh on ANT XR_middle XR_body\) matches no device"),
    ({"deck": CASES / "none.spice"},              "none.spice: cannot read deck"),
])
def test_missing_or_garbled_input_fails(tmp_path, change, message):
    done = run_bench(tmp_path, **change)
    assert done.returncode == 1
    assert re.search(message, done.stderr), done.stderr
    assert done.stdout == ""


def test_outside_signoff_fails():
    done = subprocess.run([sys.executable, BENCH, "--deck", CASES / "leg_deck.spice", "--lines", CASES / "leg.toml",
                           "--schematic", CASES / "leg_schematic.spice"],
                          cwd=ROOT, env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")},
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert "leg_deck.spice: SIGNOFF_NETLIST is not set" in done.stderr
