# ============================================================================
# test_parasitics.py    drawn layout terms of the switch network
# ============================================================================

import copy
import dataclasses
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
    assert found.gates == {"XTH_body": ["G"]}
    assert found.coils == [("TX.5.TopMetal2", "VSS.6.TopMetal2")]
    assert parasitics.net_capacitance_f(found, "TX") == pytest.approx(2e-15, rel=1e-6, abs=0)
    assert parasitics.coupling_f(found, "TX", "ANT") == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert parasitics.coupling_f(found, "ANT", "TX") == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert parasitics.resistance(found.resistors["TX"], {"TX.1.Metal1"}, {"TX.2.TopMetal2"}, "case") == pytest.approx(0.5)


@pytest.mark.parametrize("change, message", [
    (("Rext_1 TX.1.Metal1 TX.2.TopMetal2 0.5", "Rext_1 TX.1.Metal1 TX.2.TopMetal2 half"), "no positive value"),
    (("Rext_1 TX.1.Metal1 TX.2.TopMetal2 0.5", "Rext_1 TX.1.Metal1 RX.2.TopMetal2 0.5"), "joins TX and RX"),
    (("XTH_body sg13_lv_nmos", "sg13_lv_nmos"), "no four-terminal MOS"),
    (("X1 TX.1.Metal1 G VSS.4.nSD", "X1 TX.1.Metal1 VSS.4.nSD"), "tr_switch.spice:7: .* is no four-terminal MOS"),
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
# VDD wiring of the isolbox rings, against a hand reduction
# ----------------------------------------------------------------------------

RINGS      = Path(__file__).resolve().parent / "cases/parasitics/rings.spice"
RING_ROLES = ("tx_series", "tx_shunt", "rx_series")


def ring_figures(extraction, roles=RING_ROLES):
    rings, links = parasitics.supply(extraction, roles)
    return ({ring["role"]: (ring["node"], ring["pin_ohm"], ring["alone_ohm"]) for ring in rings},
            {(link["first"], link["second"]): link["ohm"] for link in links})


def test_ring_wiring_against_the_star_mesh():
    """The star of 1 ohm (pin), 2, 4 and 8 ohm (rings) about VDD.m sums 1.875 S, so each pair is joined by the
    product of its two arms times 1.875. The 15 ohm beside the 15 ohm of the star gives tx_series to tx_shunt
    7.5 ohm. With the other rings open, tx_series sees 1 + 2 // (15 + 4) = 59/21 ohm and tx_shunt
    1 + 4 // (15 + 2) = 89/21 ohm."""
    rings, links = ring_figures(parasitics.read_extraction(RINGS))
    assert rings["tx_series"][0] == "VDD.P0.Metal1"
    assert rings["tx_shunt"][0] == "VDD.P1.Metal1"
    assert rings["rx_series"][0] == "VDD.P2.Metal1"
    for role, pin, alone in (("tx_series", 3.75, 59 / 21), ("tx_shunt", 7.5, 89 / 21), ("rx_series", 15.0, 9.0)):
        assert rings[role][1] == pytest.approx(pin, rel=1e-9)
        assert rings[role][2] == pytest.approx(alone, rel=1e-9)
    assert list(links) == [("tx_series", "tx_shunt"), ("tx_series", "rx_series"), ("tx_shunt", "rx_series")]
    assert links["tx_series", "tx_shunt"] == pytest.approx(7.5, rel=1e-9)
    assert links["tx_series", "rx_series"] == pytest.approx(30.0, rel=1e-9)
    assert links["tx_shunt", "rx_series"] == pytest.approx(60.0, rel=1e-9)


def turned_copy(source, tmp_path, element):
    """A copy of a case with its instances listed backwards and each element of the prefix given turned round."""
    lines = source.read_text().splitlines()
    instances = [line for line in lines if line.startswith("X$")]
    turned = []
    for line in lines:
        if line.startswith("X$"):
            line = instances.pop()
        elif line.startswith(element):
            name, a, b, value = line.split()
            line = f"{name} {b} {a} {value}"
        turned.append(line)
    path = tmp_path / "turned.spice"
    path.write_text("\n".join(turned) + "\n")
    return path


def test_ring_wiring_in_either_order(tmp_path):
    """Isolboxes listed backwards, every resistor turned round and the roles asked backwards give the same figures."""
    path = turned_copy(RINGS, tmp_path, "Rext_")
    assert ring_figures(parasitics.read_extraction(path), RING_ROLES[::-1]) == ring_figures(parasitics.read_extraction(RINGS))


def test_rings_on_their_own_branches_have_no_link():
    network = [("VDD.P0.Metal1", "VDD", 2.0), ("VDD", "VDD.P1.Metal1", 4.0)]
    found = parasitics.Extraction({"VDD": network}, [], {}, [], {"XTS_body": "VDD.P0.Metal1", "XTH_body": "VDD.P1.Metal1"})
    rings, links = ring_figures(found, ("tx_series", "tx_shunt"))
    assert links == {}
    assert rings["tx_series"][1:] == pytest.approx((2.0, 2.0), rel=1e-9)
    assert rings["tx_shunt"][1:] == pytest.approx((4.0, 4.0), rel=1e-9)


@pytest.mark.parametrize("ohm, kept", [(1.9e9, True), (2.1e9, False)])
def test_round_off_floor_of_a_link(ohm, kept):
    """Couplings below 1e-9 of the larger diagonal (0.5 S here) are taken as none, so the floor is 2e9 ohm."""
    network = [("VDD.P0.Metal1", "VDD", 2.0), ("VDD", "VDD.P1.Metal1", 4.0), ("VDD.P0.Metal1", "VDD.P1.Metal1", ohm)]
    found = parasitics.Extraction({"VDD": network}, [], {}, [], {"XTS_body": "VDD.P0.Metal1", "XTH_body": "VDD.P1.Metal1"})
    _, links = ring_figures(found, ("tx_series", "tx_shunt"))
    assert links == ({("tx_series", "tx_shunt"): pytest.approx(ohm, rel=1e-6)} if kept else {})


def test_ring_behind_another_ring_fails():
    network = [("VDD", "VDD.P0.Metal1", 2.0), ("VDD.P0.Metal1", "VDD.P1.Metal1", 4.0)]
    found = parasitics.Extraction({"VDD": network}, [], {}, [], {"XTS_body": "VDD.P0.Metal1", "XTH_body": "VDD.P1.Metal1"})
    with pytest.raises(ParasiticsError, match="VDD.P1.Metal1 of tx_shunt reaches the VDD pin only through another ring"):
        parasitics.supply(found, ("tx_series", "tx_shunt"))


@pytest.mark.parametrize("change, message", [
    (("X$3 XRS_body VDD.P2.Metal1 VSS isolbox w=1.699e-05 l=1.17e-05\n", ""), "no isolbox on XRS_body \\(rx_series\\)"),
    (("X$3 XRS_body VDD.P2.Metal1", "X$3 XRS_body VDD.P9.Metal1"), "VDD.P9.Metal1 of rx_series is no node of the VDD resistor"),
    (("Rext_4 VDD.P2.Metal1 VDD.m.Metal1", "Rext_4 VDD.P2.Metal1 VDD.f1.Metal2"), "VDD.P2.Metal1 of rx_series does not reach the VDD pin"),
    (("Rext_1 VDD VDD.m.Metal1", "Rext_1 VDD VDD.f1.Metal2"), "VDD.P0.Metal1 of tx_series does not reach the VDD pin"),
    (("Rext_1 VDD VDD.m.Metal1 1\n", ""), "the VDD pin is no node of the VDD resistor network"),
    (("X$2 XTH_body VDD.P1.Metal1", "X$2 XTH_body VDD.P0.Metal1"), "two rings share one VDD node"),
])
def test_unusable_ring_wiring_fails(tmp_path, change, message):
    path = tmp_path / "rings.spice"
    path.write_text(RINGS.read_text().replace(*change))
    with pytest.raises(ParasiticsError, match=message):
        parasitics.supply(parasitics.read_extraction(path), RING_ROLES)


@pytest.mark.parametrize("change, message", [
    (("X$2 XTH_body VDD.P1.Metal1 VSS isolbox", "X$2 XTH_body VDD.P1.Metal1 isolbox"), "rings.spice:4: .* is no three-terminal isolbox"),
    (("X$2 XTH_body", "X$2 XTS_body"), "rings.spice:4: a second isolbox on XTS_body"),
])
def test_garbled_isolbox_fails(tmp_path, change, message):
    path = tmp_path / "rings.spice"
    path.write_text(RINGS.read_text().replace(*change))
    with pytest.raises(ParasiticsError, match=message):
        parasitics.read_extraction(path)


def test_reduction_keeps_the_sign_of_its_couplings():
    """A star of 1, 1 and -3 ohm arms: a and c would be joined by a positive mutual conductance of 0.2 S."""
    network = [("a", "m", 1.0), ("b", "m", 1.0), ("c", "m", -3.0)]
    with pytest.raises(ParasiticsError, match="a and c have a positive mutual conductance"):
        parasitics.mesh(network, ["a", "b", "c"], "case")
    with pytest.raises(ParasiticsError, match="case: d is no node"):
        parasitics.mesh(network[:2], ["a", "d"], "case")


# ----------------------------------------------------------------------------
# Wiring capacitance to the body and gate nets, against hand sums
# ----------------------------------------------------------------------------

INTERNAL = Path(__file__).resolve().parent / "cases/parasitics/internal.spice"
DEVICES  = ("tx_series", "tx_shunt")


def test_body_and_gate_wiring_by_hand():
    """Caps within one net, between two RF nets and to XRS_body (a body with no device here) are not the
    device's own: the first two count nowhere, the last in other_ff of tx_shunt."""
    found = parasitics.internal(parasitics.read_extraction(INTERNAL), DEVICES)
    assert found == [
        {"role": "tx_series", "body_net": "XTS_body", "gate_net": "$I27",
         "body_ff": {"ANT": 1.25, "TX": 2.0, "RX": 0.0, "rx_mid": 0.0},
         "gate_ff": {"ANT": 0.7, "TX": 0.45, "RX": 0.0, "rx_mid": 0.0},
         "body_ground_ff": 0.625, "gate_ground_ff": 1.55, "body_gate_ff": 0.1, "other_ff": 0.0965},
        {"role": "tx_shunt", "body_net": "XTH_body", "gate_net": "$I26",
         "body_ff": {"ANT": 0.0, "TX": 3.5, "RX": 0.2, "rx_mid": 0.0},
         "gate_ff": {"ANT": 0.35, "TX": 0.9, "RX": 0.0, "rx_mid": 0.0},
         "body_ground_ff": 4.0, "gate_ground_ff": 0.71, "body_gate_ff": 0.27, "other_ff": 0.1065},
    ]


def test_body_and_gate_wiring_in_either_order(tmp_path):
    """Devices listed backwards, every capacitor turned round and the roles asked backwards give the same entries."""
    path = turned_copy(INTERNAL, tmp_path, "Cext_")
    extraction = parasitics.read_extraction(INTERNAL)
    assert parasitics.internal(parasitics.read_extraction(path), DEVICES[::-1]) == parasitics.internal(extraction, DEVICES)


def regate(text, gates):
    """The extraction text with the gate pin of some devices on other nets, as {device: net}."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in gates:
            words[2] = gates[words[0]]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("gates, message", [
    ({"X$2": "\\$I28.P2.GatPoly"}, "the fingers of tx_series sit on the gate nets \\$I27, \\$I28, not on one"),
    ({"X$4": "\\$I25.P2.GatPoly"}, "the fingers of tx_shunt sit on the gate nets \\$I25, \\$I26, not on one"),
    ({"X$3": "\\$I27.P1.GatPoly", "X$4": "\\$I27.P2.GatPoly"}, "tx_series and tx_shunt share the gate net \\$I27"),
    ({"X$3": "VSS.P5.GatPoly", "X$4": "VSS.P6.GatPoly"}, "the gate of tx_shunt is on VSS, not on a gate net of its own"),
    ({"X$1": "TX.P5.GatPoly", "X$2": "TX.P6.GatPoly"}, "the gate of tx_series is on TX, not on a gate net of its own"),
    ({"X$1": "XTH_body", "X$2": "XTH_body"}, "the gate of tx_series is on XTH_body, not on a gate net of its own"),
])
def test_unusable_gate_nets_fail(tmp_path, gates, message):
    path = tmp_path / "internal.spice"
    path.write_text(regate(INTERNAL.read_text(), gates))
    with pytest.raises(ParasiticsError, match=message):
        parasitics.internal(parasitics.read_extraction(path), DEVICES)


def test_missing_gate_pin_fails(tmp_path):
    extraction = parasitics.read_extraction(INTERNAL)
    gates = {**extraction.gates, "XTH_body": extraction.gates["XTH_body"][:1]}
    with pytest.raises(ParasiticsError, match="only 1 of the 2 fingers of tx_shunt have a gate pin"):
        parasitics.internal(dataclasses.replace(extraction, gates=gates), DEVICES)
    with pytest.raises(ParasiticsError, match="only 0 of the 2 fingers of tx_series have a gate pin"):
        parasitics.internal(dataclasses.replace(extraction, gates={}), DEVICES)
    path = tmp_path / "internal.spice"
    path.write_text(INTERNAL.read_text().replace("X$3 TX.P2.nSD \\$I26.P1.GatPoly", "X$3 TX.P2.nSD"))
    with pytest.raises(ParasiticsError, match="internal.spice:5: .* is no four-terminal MOS"):
        parasitics.read_extraction(path)


def test_role_without_a_device_fails():
    with pytest.raises(ParasiticsError, match="no device on XRS_body \\(rx_series\\)"):
        parasitics.internal(parasitics.read_extraction(INTERNAL), ("tx_series", "rx_series"))


# ----------------------------------------------------------------------------
# Parasitics file and its staleness
# ----------------------------------------------------------------------------

TABLE = {
    "ring_links": 10,
    "device": [{"role": role, "fingers": 20, "drain_net": "ANT", "source_net": "TX", "drain_ohm": 1.0, "source_ohm": 1.0, "coupling_ff": 2.0}
               for role in switch.ROLES],
    "resonator": [{"role": role, "coil_ohm": 1.4} for role in switch.SHUNTS],
    "net": [{"net": net, "wiring_ff": 50.0} for net in parasitics.RF_NETS],
    "internal": [{"role": role, "body_net": parasitics.BODIES[role], "gate_net": f"$I{27 - number}",
                  "body_ff": {net: 1.0 + number + index / 4 for index, net in enumerate(parasitics.RF_NETS)},
                  "gate_ff": {net: 0.5 + number + index / 8 for index, net in enumerate(parasitics.RF_NETS)},
                  "body_ground_ff": 3.0 + number, "gate_ground_ff": 2.0 + number, "body_gate_ff": 1.5 + number, "other_ff": 0.0}
                 for number, role in enumerate(switch.ROLES)],
    "ring": [{"role": role, "node": f"VDD.P{number}.Metal1", "pin_ohm": 10.0, "alone_ohm": 4.0}
             for number, role in enumerate(switch.ROLES)],
    "ring_link": [{"first": first, "second": second, "ohm": 20.0}
                  for number, first in enumerate(switch.ROLES) for second in switch.ROLES[number + 1:]],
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


@pytest.mark.parametrize("factor, stale", [(1.0499, False), (1.0501, True), (0.9501, False), (0.9499, True)])
def test_five_percent_of_a_ring_term(factor, stale):
    fresh = copy.deepcopy(TABLE)
    fresh["ring"][1]["pin_ohm"] *= factor
    fresh["ring_link"][2]["ohm"] *= factor
    found = parasitics.differences(TABLE, fresh)
    assert len(found) == (2 if stale else 0)
    if stale:
        assert found[0].startswith("ring.tx_shunt.pin_ohm")
        assert found[1].startswith("ring_link.tx_series.rx_shunt1.ohm")


@pytest.mark.parametrize("factor, stale", [(1.0499, False), (1.0501, True), (0.9501, False), (0.9499, True)])
def test_five_percent_of_an_internal_term(factor, stale):
    fresh = copy.deepcopy(TABLE)
    fresh["internal"][1]["gate_ff"]["RX"] *= factor
    fresh["internal"][3]["body_ground_ff"] *= factor
    found = parasitics.differences(TABLE, fresh)
    assert len(found) == (2 if stale else 0)
    if stale:
        assert found[0].startswith("internal.rx_shunt1.body_ground_ff")
        assert found[1].startswith("internal.tx_shunt.gate_ff.RX")


def test_an_internal_term_off_zero_is_stale():
    fresh = copy.deepcopy(TABLE)
    fresh["internal"][0]["other_ff"] = 0.001
    assert parasitics.differences(TABLE, fresh) == ["internal.tx_series.other_ff: 0.001 against the committed 0 (+100.00%)"]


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
    (lambda table: table.pop("ring"), "lacks ring.rx_series.alone_ohm"),
    (lambda table: table["ring"].pop(), "lacks ring.rx_shunt2.alone_ohm, ring.rx_shunt2.pin_ohm"),
    (lambda table: table["ring"].append(dict(table["ring"][0])), "one ring of each of"),
    (lambda table: table["ring"][2].update(alone_ohm=0.0), "ring.rx_series.alone_ohm must be above 0"),
    (lambda table: table["ring"][2].update(pin_ohm="ten"), "ring.rx_series.pin_ohm must be a number"),
    (lambda table: table["ring_link"][0].update(ohm=0.0), "ring_link.tx_series.tx_shunt.ohm must be above 0"),
    (lambda table: table["ring_link"][0].update(first="tx_shunt", second="tx_series"), "not a pair of roles in the order"),
    (lambda table: table["ring_link"][0].update(second="tx_series"), "not a pair of roles in the order"),
    (lambda table: table["ring_link"][0].update(second="nokit"), "not a pair of roles in the order"),
    (lambda table: table["ring_link"].append(dict(table["ring_link"][0])), "holds a ring link twice"),
    (lambda table: table.pop("ring_link"), "holds 0 ring links where ring_links says 10"),
    (lambda table: table["ring_link"].pop(), "holds 9 ring links where ring_links says 10"),
    (lambda table: table.pop("ring_links"), "holds 10 ring links where ring_links says None"),
    (lambda table: table.update(ring_links=True), "holds 10 ring links where ring_links says True"),
    (lambda table: table.pop("internal"), "lacks internal.rx_series.body_ff.ANT, "),
    (lambda table: table["internal"].pop(), "lacks internal.rx_shunt2.body_ff.ANT, "),
    (lambda table: table["internal"][1]["gate_ff"].pop("RX"), "lacks internal.tx_shunt.gate_ff.RX$"),
    (lambda table: table["internal"][0].pop("other_ff"), "lacks internal.tx_series.other_ff$"),
    (lambda table: table["internal"][2].update(body_ff=1.0), "lacks internal.rx_series.body_ff.ANT, "),
    (lambda table: table["internal"][2]["body_ff"].update(ANT=-0.001), "internal.rx_series.body_ff.ANT must be a number of at least 0"),
    (lambda table: table["internal"][3].update(gate_ground_ff=-1.0), "internal.rx_shunt1.gate_ground_ff must be a number of at least 0"),
    (lambda table: table["internal"][4]["gate_ff"].update(rx_mid="one"), "internal.rx_shunt2.gate_ff.rx_mid must be a number"),
    (lambda table: table["internal"][1]["body_ff"].update(VSS=1.0), "body_ff of tx_shunt holds VSS, which is no RF net"),
    (lambda table: table["internal"].append(dict(table["internal"][0])), "one internal entry of each of"),
    (lambda table: table["internal"][0].update(body_net="XTH_body"), "the body net of tx_series must be XTS_body"),
    (lambda table: table["internal"][4].pop("gate_net"), "rx_shunt2 names no gate net"),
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
    assert len(measured) == 5 * 4 + len(parasitics.RF_NETS) + 3 + 5 * 2 + 10 + 5 * (2 * len(parasitics.RF_NETS) + 4)
    for name, value in measured.items():
        assert value == round(value, 6), f"{name} = {value!r} carries more than six places"
    assert any(value != round(value, 5) for value in measured.values()), "no term needed its sixth place"


def test_every_ring_of_the_switch_measured(fresh):
    """A ring's own branch to the pin is one of its paths, so it can never be below the ring's resistance alone."""
    assert [ring["role"] for ring in fresh["ring"]] == list(switch.ROLES)
    assert len({ring["node"] for ring in fresh["ring"]}) == 5
    for ring in fresh["ring"]:
        assert 0 < ring["alone_ohm"] <= ring["pin_ohm"]


def test_every_internal_entry_of_the_switch(fresh):
    """Each device's body and gate wiring is part of its RF nets' wiring, and every device has a gate net of its own."""
    committed = parasitics.read(COMMITTED)
    for table in (committed, fresh):
        assert [entry["role"] for entry in table["internal"]] == list(switch.ROLES)
        assert [entry["body_net"] for entry in table["internal"]] == [parasitics.BODIES[role] for role in switch.ROLES]
        assert len({entry["gate_net"] for entry in table["internal"]}) == 5
    wiring = {entry["net"]: entry["wiring_ff"] for entry in fresh["net"]}
    for net in parasitics.RF_NETS:
        inner = sum(entry["body_ff"][net] + entry["gate_ff"][net] for entry in fresh["internal"])
        assert 0 < inner < wiring[net]
    for entry in fresh["internal"]:
        for net in parasitics.SIDES[entry["role"]]:
            if net != parasitics.GROUND:
                assert entry["body_ff"][net] > 0 and entry["gate_ff"][net] > 0, f"{entry['role']} has no wiring to {net}"
