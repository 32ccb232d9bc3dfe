# ============================================================================
# test_parasitics.py    drawn layout terms of the switch network
# ============================================================================

import copy
from pathlib import Path

import pytest

from bonpole import parasitics, switch
from bonpole.parasitics import ParasiticsError


# ----------------------------------------------------------------------------
# Resistance through a network, against hand values
# ----------------------------------------------------------------------------

def test_series_resistors():
    network = [("a", "m", 1.0), ("m", "b", 2.0)]
    assert parasitics.resistance(network, {"a"}, {"b"}, "case") == pytest.approx(3.0)


def test_parallel_resistors():
    network = [("a", "b", 1.0), ("a", "b", 3.0)]
    assert parasitics.resistance(network, {"a"}, {"b"}, "case") == pytest.approx(0.75)


def test_joined_terminals_share_the_current():
    # Two fingers each 2 ohm from a common node, then 1 ohm to the line: 2 // 2 + 1 = 2 ohm
    network = [("f1", "m", 2.0), ("f2", "m", 2.0), ("m", "line", 1.0)]
    assert parasitics.resistance(network, {"f1", "f2"}, {"line"}, "case") == pytest.approx(2.0)


def test_joined_reference_nodes():
    # A bridge: terminal to two line nodes, 1 ohm and 4 ohm, the line nodes joined: 1 // 4
    network = [("t", "l1", 1.0), ("t", "l2", 4.0), ("l1", "l2", 10.0)]
    assert parasitics.resistance(network, {"t"}, {"l1", "l2"}, "case") == pytest.approx(0.8)


@pytest.mark.parametrize("network, terminals, reference, message", [
    ([("a", "b", 1.0), ("c", "d", 1.0)], {"a"}, {"d"}, "do not reach"),
    ([("a", "b", 1.0)], {"a"}, {"a"}, "is a reference node"),
    ([("a", "b", 1.0)], set(), {"b"}, "no terminals"),
    ([("a", "b", 1.0)], {"a"}, set(), "no reference node"),
    ([("a", "b", 1.0)], {"x"}, {"b"}, "outside its resistor network"),
])
def test_unusable_networks_fail(network, terminals, reference, message):
    with pytest.raises(ParasiticsError, match=message):
        parasitics.resistance(network, terminals, reference, "case")


# ----------------------------------------------------------------------------
# Extraction reader
# ----------------------------------------------------------------------------

GOOD = """* case
.subckt tr_switch ANT TX VSS
Rext_1 TX.1.Metal1 TX.2.TopMetal2 0.5
Rext_2 TX.1.Metal1 TX.3.Metal1 0.25
Cext_1 TX.2.TopMetal2 VSS 2f
Cext_2 TX.2.TopMetal2 ANT.9.TopMetal2 1f
X1 TX.1.Metal1 G VSS.4.nSD XTH_body sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1 m=1
X2 TX.5.TopMetal2 VSS.6.TopMetal2 VSS inductor2 w=3e-06 s=2.1e-06 d=5e-05 nr_r=1
.ends tr_switch
"""


def write(tmp_path, text):
    path = tmp_path / "tr_switch.spice"
    path.write_text(text)
    return path


def test_extraction_read(tmp_path):
    found = parasitics.read_extraction(write(tmp_path, GOOD))
    assert found.resistors["TX"] == [("TX.1.Metal1", "TX.2.TopMetal2", 0.5), ("TX.1.Metal1", "TX.3.Metal1", 0.25)]
    assert found.fingers == {"XTH_body": [("TX.1.Metal1", "VSS.4.nSD")]}
    assert found.coils == [("TX.5.TopMetal2", "VSS.6.TopMetal2")]
    assert parasitics.net_capacitance_f(found, "TX") == pytest.approx(2e-15, rel=1e-6, abs=0)
    assert parasitics.coupling_f(found, "TX", "ANT") == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert parasitics.coupling_f(found, "ANT", "TX") == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert parasitics.resistance(found.resistors["TX"], {"TX.1.Metal1"}, {"TX.2.TopMetal2"}, "case") == pytest.approx(0.5)


@pytest.mark.parametrize("change, message", [
    (("Rext_1 TX.1.Metal1 TX.2.TopMetal2 0.5", "Rext_1 TX.1.Metal1 TX.2.TopMetal2 half"), "no positive value"),
    (("Rext_1 TX.1.Metal1 TX.2.TopMetal2 0.5", "Rext_1 TX.1.Metal1 RX.2.TopMetal2 0.5"), "joins TX and RX"),
    (("XTH_body sg13_lv_nmos", "sg13_lv_nmos"), "no four-terminal MOS"),
    ((".subckt tr_switch", ".subckt other"), "holds no .subckt tr_switch"),
])
def test_garbled_extraction_fails(tmp_path, change, message):
    with pytest.raises(ParasiticsError, match=message):
        parasitics.read_extraction(write(tmp_path, GOOD.replace(*change)))


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="is missing"):
        parasitics.read_extraction(tmp_path / "none.spice")


def test_coil_wiring_beyond_its_lead_piece():
    """The coil's TopMetal2 piece, 0.01 ohm long, then 1.1 ohm of cuts to the lead and 0.2 ohm to the line."""
    network_rf = [("TX.c1.TopMetal2", "TX.c2.TopMetal2", 0.01), ("TX.c2.TopMetal2", "TX.l.TopMetal1", 1.1),
                  ("TX.l.TopMetal1", "TX.band.TopMetal2", 0.2)]
    network_gnd = [("VSS.c3.TopMetal2", "VSS.n.TopMetal1", 1.1), ("VSS.n.TopMetal1", "VSS.ring.TopMetal1", 0.1)]
    found = parasitics.Extraction({"TX": network_rf, "VSS": network_gnd}, [], {}, [("TX.c1.TopMetal2", "VSS.c3.TopMetal2")])
    assert parasitics.coil_resistance(found, "tx_shunt") == pytest.approx(1.3 + 1.1)


# ----------------------------------------------------------------------------
# Parasitics file and its staleness
# ----------------------------------------------------------------------------

TABLE = {
    "device": [{"role": role, "fingers": 20, "drain_net": "ANT", "source_net": "TX", "drain_ohm": 1.0, "source_ohm": 1.0, "coupling_ff": 2.0}
               for role in switch.ROLES],
    "resonator": [{"role": role, "coil_ohm": 1.4} for role in switch.SHUNTS],
    "net": [{"net": net, "wiring_ff": 50.0} for net in parasitics.RF_NETS],
    "line": [{"name": "ant", "kind": "line", "metal": "TopMetal2", "terminals": ["ANT"], "length_um": 100.0,
              "width_um": 10.0, "inductance_ph": 100.0}],
}


@pytest.mark.parametrize("factor, stale", [(1.0499, False), (1.0501, True), (0.9501, False), (0.9499, True)])
def test_five_percent_of_the_committed_term(factor, stale):
    fresh = copy.deepcopy(TABLE)
    fresh["net"][0]["wiring_ff"] *= factor
    found = parasitics.differences(TABLE, fresh)
    assert bool(found) == stale
    if stale:
        assert found[0].startswith("net.ANT.wiring_ff")


def test_a_term_on_one_side_only_is_stale():
    fewer = copy.deepcopy(TABLE)
    del fewer["line"][0]
    assert parasitics.differences(TABLE, fewer) == ["line.ant.inductance_ph is only in the committed parasitics"]
    assert parasitics.differences(fewer, TABLE) == ["line.ant.inductance_ph is only in the fresh parasitics"]


def test_parasitics_file_read(tmp_path):
    path = tmp_path / "parasitics.toml"
    parasitics.write(path, TABLE, "extracted.spice", "lines.toml")
    assert path.read_text().startswith("# parasitics.toml    generated by bonpole parasitics from extracted.spice")
    assert parasitics.read(path)["net"][0]["wiring_ff"] == 50.0


@pytest.mark.parametrize("change, message", [
    (lambda table: table["net"].pop(), "lacks net.rx_mid.wiring_ff"),
    (lambda table: table["resonator"].pop(), "lacks resonator.rx_shunt2.coil_ohm"),
    (lambda table: table.pop("line"), "holds no line inductance"),
    (lambda table: table["device"][0].update(drain_ohm=-1.0), "must be a number of at least 0"),
    (lambda table: table["device"][0].update(drain_ohm="one"), "must be a number of at least 0"),
])
def test_unusable_parasitics_file_fails(tmp_path, change, message):
    table = copy.deepcopy(TABLE)
    change(table)
    path = tmp_path / "parasitics.toml"
    parasitics.write(path, table, "extracted.spice", "lines.toml")
    with pytest.raises(ParasiticsError, match=message):
        parasitics.read(path)


def test_garbled_and_missing_parasitics_file_fail(tmp_path):
    path = tmp_path / "parasitics.toml"
    path.write_text("[[device]\nrole = \n")
    with pytest.raises(ParasiticsError, match="parasitics.toml"):
        parasitics.read(path)
    with pytest.raises(ParasiticsError, match="none.toml"):
        parasitics.read(tmp_path / "none.toml")


# ----------------------------------------------------------------------------
# The drawn terms in the tool's network, against hand values
# ----------------------------------------------------------------------------

def drawn_layout():
    lines = {name: 50e-12 for name in switch.LINE_NETS}
    lines.update({f"{kind}_{role}": 1e-12 for kind in ("p_lead", "ports", "n_strap", "cap", "ground") for role in switch.SHUNTS})
    drawn = switch.Drawn({role: 1.5 for role in switch.ROLES}, {role: 2e-15 for role in switch.ROLES},
                         {net: 30e-15 for net in parasitics.RF_NETS}, lines, {name: 10e-15 for name in switch.LINE_NETS},
                         {role: 1.4 for role in switch.SHUNTS}, {role: 40.0 for role in switch.ROLES}, 0.1e-15)
    return switch.replace(switch.Layout(True), drawn=drawn)


class FakePoint:
    def device(self, width_um, on, frequency):
        return switch.Pi(10.0 + 0j, 1e-3j, 2e-3j)


def test_drawn_device_adds_its_wiring_and_coupling():
    omega = 2 * 3.141592653589793 * 39e9
    pi = switch.device(FakePoint(), 40.0, True, drawn_layout(), omega, "rx_series")
    assert pi.z == pytest.approx(1 / (1 / 11.5 + 1j * omega * 2e-15))
    assert (pi.ya, pi.yb) == (1e-3j, 2e-3j)


def test_drawn_terms_follow_a_new_width():
    """Sized to twice its drawn 40 um, a device has half the bus resistance, twice the coupling, and its net
    0.1 fF/um more terminal wiring on each side."""
    drawn = drawn_layout().drawn
    assert drawn.ohm("rx_series", 80.0) == pytest.approx(0.75)
    assert drawn.coupling("rx_series", 80.0) == pytest.approx(4e-15, rel=1e-6, abs=0)
    assert drawn.node("ANT", {"rx_series": 80.0, "tx_series": 40.0}) == pytest.approx(34e-15, rel=1e-6, abs=0)
    assert drawn.node("rx_mid", {"rx_series": 20.0, "rx_shunt1": 40.0}) == pytest.approx(28e-15, rel=1e-6, abs=0)


def test_drawn_line_is_its_inductance_with_half_its_capacitance_at_each_end():
    omega = 2 * 3.141592653589793 * 39e9
    section, = switch.drawn_line(drawn_layout(), "tx_port", omega)
    assert section.z == pytest.approx(1j * omega * 50e-12)
    assert section.ya == section.yb == pytest.approx(1j * omega * 5e-15)


def test_drawn_tank_leads():
    drawn = drawn_layout().drawn
    assert drawn.tank_h("rx_shunt1") == pytest.approx(3e-12, rel=1e-6, abs=0)
    assert drawn.branch_h("rx_shunt1") == pytest.approx(1e-12, rel=1e-6, abs=0)
    with pytest.raises(switch.SwitchError, match="no line, lead or ground named ground_nowhere"):
        drawn.h("ground_nowhere")


# ----------------------------------------------------------------------------
# The committed parasitics against CI's own extraction
# ----------------------------------------------------------------------------

ROOT      = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "designs/tr_switch/parasitics.toml"
EXTRACTED = ROOT / "build/extract/tr_switch_full.spice"
LINES     = ROOT / "build/extract/tr_switch.lines.toml"


@pytest.fixture(scope="module")
def fresh():
    for path in (EXTRACTED, LINES):
        if not path.is_file():
            pytest.fail(f"{path} is missing, run make first")
    return parasitics.measure(EXTRACTED, LINES)


def test_committed_parasitics_are_current(fresh):
    found = parasitics.differences(parasitics.read(COMMITTED), fresh)
    assert not found, "designs/tr_switch/parasitics.toml is stale against this extraction: " + "; ".join(found)


def test_measured_terms_carry_six_places(fresh):
    measured = {name: value for name, value in parasitics.terms(fresh).items() if not name.startswith("line.")}
    assert len(measured) == 5 * 4 + len(parasitics.RF_NETS) + 3
    for name, value in measured.items():
        assert value == round(value, 6), f"{name} = {value!r} carries more than six places"
    assert any(value != round(value, 5) for value in measured.values()), "no term needed its sixth place"
