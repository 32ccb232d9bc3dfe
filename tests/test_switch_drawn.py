# ============================================================================
# test_switch_drawn.py    the tool's network on the drawn terms
# ============================================================================

import math

import numpy as np
import pytest

from bonpole import drawn_fit, fit, inductor, switch, twoport
from bonpole.inductor import Spiral

OMEGA  = 2 * math.pi * 39e9
FREQ   = np.array([39e9])


# ----------------------------------------------------------------------------
# Nodal circuit
# ----------------------------------------------------------------------------

def test_circuit_gives_the_ladder_of_cascade_s():
    w = 2 * math.pi * switch.FREQUENCIES_HZ
    ladder = twoport.Switch(tx=(twoport.Series(np.full_like(w, 10.0, dtype=complex)), twoport.Shunt(1j * w * 50e-15)),
                            rx=(twoport.Pi(5 + 1j * w * 1e-10, 1j * w * 2e-14, 1j * w * 3e-14),),
                            ant=(twoport.Shunt(1j * w * 20e-15),), feed=(twoport.Series(1j * w * 100e-12),))
    circuit = twoport.Circuit()
    circuit.add("A", "j", 1 / (1j * w * 100e-12))
    circuit.add("j", None, 1j * w * 20e-15)
    circuit.add("j", "T", np.full_like(w, 0.1, dtype=complex))
    circuit.add("T", None, 1j * w * 50e-15)
    circuit.add("j", None, 1j * w * 2e-14)
    circuit.add("j", "R", 1 / (5 + 1j * w * 1e-10))
    circuit.add("R", None, 1j * w * 3e-14)
    assert np.max(np.abs(circuit.s(["A", "T", "R"]) - twoport.cascade_s(ladder))) < 1e-12


def test_block_stamps_as_its_branches():
    found = {"ds": 1e-3 + 2e-3j, "dr": 3e-4j, "sb": 5e-4j, "bg": 2e-4j, "d0": 1e-5j, "s0": 2e-5j, "r0": 7e-3, "g0": 1e-4}
    block = twoport.Circuit()
    block.add_block(PORTS, complete_graph({name: np.array([value]) for name, value in found.items()}))
    pairs = twoport.Circuit()
    for name, value in found.items():
        second = None if name[1] == "0" else name[1]
        pairs.add(name[0], second, np.array([value]))
    ports = ["d", "s", "r", "b", "g"]
    assert np.allclose(block.port_admittance(ports), pairs.port_admittance(ports), rtol=1e-12, atol=0)


def test_left_out_elements_and_bad_input():
    circuit = twoport.Circuit()
    circuit.add("a", None, np.array([1.0 + 0j]), "keep")
    circuit.add("a", "b", np.array([2.0 + 0j]), "cut")
    circuit.add("b", None, np.array([3.0 + 0j]), "keep")
    assert circuit.port_admittance(["a"])[0, 0, 0] == pytest.approx(1 + 1 / (1 / 2 + 1 / 3))
    assert circuit.port_admittance(["a"], {"cut"})[0, 0, 0] == pytest.approx(1.0)
    with pytest.raises(ValueError, match="no node z"):
        circuit.port_admittance(["z"])
    with pytest.raises(ValueError, match="needs an"):
        circuit.add_block(("a", "b"), np.zeros((1, 3, 3)), "wrong")
    with pytest.raises(TypeError):
        circuit.add("a", None, "one ohm")


# ----------------------------------------------------------------------------
# A made-up drawn switch
# ----------------------------------------------------------------------------

PORTS = ("d", "s", "r", "b", "g")


def complete_graph(found):
    """(..., 5, 5) Y matrix of branch admittances named by two ports, or a port and 0 for the substrate."""
    shape = np.broadcast(*(np.asarray(value) for value in found.values())).shape
    y = np.zeros(shape + (5, 5), dtype=complex)
    for name, value in found.items():
        first = PORTS.index(name[0])
        y[..., first, first] += value
        if name[1] != "0":
            second = PORTS.index(name[1])
            y[..., second, second] += value
            y[..., first, second] -= value
            y[..., second, first] -= value
    return y


class MadeUpDevice:
    """Five-port of fixed branches: off a capacitor across, on a resistor across, the body on junctions to
    drain and source and on the deep well to the ring, the gate on its overlaps, both behind 10 kohm."""

    def __init__(self, coff=10e-15, junction=8e-15, well=16e-15, overlap=2e-15, ron=5.0):
        self.coff, self.junction, self.well, self.overlap, self.ron = coff, junction, well, overlap, ron

    def branches(self, width_um, on, frequency_hz):
        omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency_hz, dtype=float))
        scale = width_um / 40.0
        zero = np.zeros_like(omega, dtype=complex)
        return {"ds": (1 / (self.ron / scale) + zero) if on else 1j * omega * self.coff * scale,
                "db": 1j * omega * self.junction * scale, "sb": 1j * omega * self.junction * scale,
                "rb": 1j * omega * self.well * scale, "r0": 1j * omega * 20e-15 + zero,
                "dg": 1j * omega * self.overlap * scale, "sg": 1j * omega * self.overlap * scale,
                "b0": 1e-4 + zero, "g0": 1e-4 + zero}

    def admittance(self, width_um, on, frequency_hz):
        return complete_graph(self.branches(width_um, on, frequency_hz))


def made_up_inputs(ring_ohm=4.0, link_ohm=20.0, point=None, internal=None):
    lines = {name: 50e-12 for name in switch.LINE_NETS}
    lines.update({f"{kind}_{role}": 1e-12 for kind in ("p_lead", "ports", "n_strap", "cap", "ground") for role in switch.SHUNTS})
    roles = switch.ROLES
    links = {(first, second): link_ohm for index, first in enumerate(roles) for second in roles[index + 1:]}
    drawn = switch.Drawn({role: 0.5 for role in roles}, {role: 0.25 for role in roles}, {role: 2e-15 for role in roles},
                         {net: 40e-15 for net in ("ANT", "TX", "rx_mid", "RX")},
                         {net: 30e-15 for net in ("ANT", "TX", "rx_mid", "RX")}, lines,
                         {role: 1.4 for role in switch.SHUNTS}, {role: 40.0 for role in roles}, 0.1e-15,
                         {role: ring_ohm for role in roles}, links, {name: 10e-15 for name in switch.LINE_NETS},
                         internal if internal is not None else {})
    layout = switch.Layout(True, drawn=drawn)
    keys = [("tt", 27.0), ("ss", 125.0)]
    point = point or MadeUpDevice()
    return switch.Inputs({key: GATE_FIT for key in keys}, {key: 1.0 for key in keys}, (), layout, {key: point for key in keys})


class GateFit:
    """Gate and terminal capacitance of 1 fF/um on and off, which sizes a 40 um gate resistor at 10 kohm."""
    cgate_on = cgate_off = fit.Line(1.0, 0.0, 0.0)
    cterm_on_d = cterm_on_s = cterm_off_d = cterm_off_s = fit.Line(0.5, 0.0, 0.0)


GATE_FIT = GateFit()


def made_up_design():
    tanks = {role: switch.Tank(Spiral(3.0, 2.1, 60.0, 1), 5.0) for role in switch.SHUNTS}
    return switch.Design({role: 20 for role in switch.ROLES}, tanks, Spiral(3.0, 2.1, 20.0, 1),
                         {"ant": 80.0, "tx": 60.0, "rx": 60.0})


def test_drawn_terms_follow_a_new_width():
    """Sized to twice its drawn 40 um, a device has half the bus resistance, twice the coupling, and its net
    0.1 fF/um more terminal wiring on each side, in the whole net and in its wiring less lines alike."""
    drawn = made_up_inputs().layout.drawn
    assert drawn.drain("rx_series", 80.0) == pytest.approx(0.25)
    assert drawn.source("rx_series", 20.0) == pytest.approx(0.5)
    assert drawn.coupling("rx_series", 80.0) == pytest.approx(4e-15, rel=1e-9, abs=0)
    assert drawn.net("ANT", {"rx_series": 80.0, "tx_series": 40.0}) == pytest.approx(44e-15, rel=1e-9, abs=0)
    assert drawn.node("rx_mid", {"rx_series": 20.0, "rx_shunt1": 40.0}) == pytest.approx(28e-15, rel=1e-9, abs=0)


def test_ring_to_ground_takes_every_link_in_parallel():
    """4 ohm to the pin and four links of 20 ohm: 1 / (1/4 + 4/20) = 2.222 ohm."""
    drawn = made_up_inputs().layout.drawn
    assert drawn.ring_to_ground("tx_shunt") == pytest.approx(1 / (1 / 4 + 4 / 20), rel=1e-12)


def test_tank_leads_and_a_missing_lead():
    layout, omega = made_up_inputs().layout, 2 * math.pi * 39e9
    outside, branch, strap = switch.tank_leads(layout, "rx_shunt1", omega)
    assert outside == pytest.approx(1.4 + 1j * omega * 2e-12, rel=1e-9, abs=0)
    assert branch == pytest.approx(1j * omega * 1e-12, rel=1e-9, abs=0)
    assert strap == pytest.approx(1j * omega * 1e-12, rel=1e-9, abs=0)
    with pytest.raises(switch.SwitchError, match="no line, lead or ground named ground_nowhere"):
        layout.drawn.h("ground_nowhere")


@pytest.mark.parametrize("lead", ["n_strap_rx_shunt1", "cap_rx_shunt1"])
def test_tank_with_a_lead_left_out_is_the_limit_of_a_short_one(lead):
    """A lead of no inductance merges its two nodes; the closed form must give the limit of a very short lead."""
    layout = made_up_inputs().layout
    tank = switch.Tank(Spiral(3.0, 2.1, 60.0, 1), 5.0)
    omega = 2 * math.pi * switch.FREQUENCIES_HZ

    def with_lead(henry):
        drawn = switch.replace(layout.drawn, line_h={**layout.drawn.line_h, lead: henry})
        return switch.split_tank(switch.replace(layout, drawn=drawn), "rx_shunt1", tank.spiral, switch.cap_f(5.0), omega)
    assert np.allclose(with_lead(0.0), with_lead(1e-18), rtol=1e-5, atol=0)
    assert not np.allclose(with_lead(0.0), with_lead(1e-12), rtol=1e-3, atol=0)


def test_ring_wiring_carries_signal_between_devices():
    """With 20 fF junctions and 20 fF of deep well, the isolation moves once the rings sit on 20 ohm of VDD wiring,
    and comes back as that wiring goes to zero."""
    design, device = made_up_design(), MadeUpDevice(junction=20e-15, well=20e-15)
    isolation = {}
    for ohm in (1e-9, 1e-6, 20.0):
        figures = switch.point_figures(design, made_up_inputs(ohm, ohm * 5, device), ("tt", 27.0))
        isolation[ohm] = figures["iso_tx_rx_db"].min()
    assert abs(isolation[20.0] - isolation[1e-9]) > 0.1, isolation
    assert isolation[1e-6] == pytest.approx(isolation[1e-9], abs=1e-4)


def two_port(device, width_um, on, frequencies):
    """Drain and source Y of the made-up device with its ring grounded and body and gate left inside."""
    y = device.admittance(width_um, on, frequencies)
    keep, inside = [0, 1], [3, 4]
    outer = y[..., keep, :][..., :, keep]
    across = y[..., keep, :][..., :, inside]
    back = y[..., inside, :][..., :, keep]
    return outer - across @ np.linalg.solve(y[..., inside, :][..., :, inside], back)


def test_grounded_rings_give_the_two_port_devices():
    """With the rings on the pin through no resistance and no wiring on the bodies and gates, the drawn circuit
    equals the same circuit with every device placed as its drain and source two-port."""
    design, inputs = made_up_design(), made_up_inputs(ring_ohm=1e-12, link_ohm=1e12)
    tool = switch.drawn_circuit(design, inputs, ("tt", 27.0), True).s(switch.PORTS)

    by_hand = switch.drawn_circuit(design, inputs, ("tt", 27.0), True)
    by_hand.elements = [element for element in by_hand.elements if not element[0].startswith(("device:", "ring:"))]
    for role, on in switch.states(True).items():
        y = two_port(MadeUpDevice(), design.width_um(role), on, switch.FREQUENCIES_HZ)
        by_hand.add_block((f"{role}.d", f"{role}.s"), y)
        for port in ("ring", "b", "g"):
            by_hand.add(f"{role}.{port}", None, np.ones(len(switch.FREQUENCIES_HZ), dtype=complex))
    assert np.max(np.abs(by_hand.s(switch.PORTS) - tool)) < 1e-6


def test_body_and_gate_wiring_lands_on_the_device():
    """1 fF from TX to the transmit shunt's body is not 1 fF to ground: the body follows the device."""
    def more_on_tx(inputs):
        drawn = inputs.layout.drawn
        net_f = {**drawn.net_f, "TX": drawn.net_f["TX"] + 1e-15}
        return switch.replace(inputs, layout=switch.replace(inputs.layout, drawn=switch.replace(drawn, net_f=net_f)))

    design = made_up_design()
    on_body = more_on_tx(made_up_inputs(internal={("tx_shunt", "b", "TX"): 1e-15}))
    grounded = more_on_tx(made_up_inputs())
    bare = made_up_inputs()
    tank = {name: switch.node_resonance_hz(design, inputs, "tx_shunt") for name, inputs in
            (("body", on_body), ("ground", grounded), ("bare", bare))}
    assert tank["ground"] < tank["body"] < tank["bare"], tank


# ----------------------------------------------------------------------------
# Tanks on the drawn terms
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("target", [38.3e9, 41.3e9])
def test_tuned_tank_resonates_at_its_target(target):
    inputs = made_up_inputs()
    spiral = Spiral(3.0, 2.1, 60.0, 1)
    capacitance = switch.drawn_tuning_f(MadeUpDevice(), 40.0, spiral, inputs.layout, "rx_shunt1", target)
    side = inductor.cmim_side_um(capacitance)
    tank = switch.Tank(spiral, side)
    found = switch.drawn_tank_hz(MadeUpDevice(), 40.0, tank, inputs.layout, "rx_shunt1")
    assert found == pytest.approx(target, rel=2e-3)


def test_bare_tank_by_hand():
    """The made-up device off with its source and ring grounded, body and gate inside, the wiring, coil loss and
    leads stripped, against the susceptance worked by hand."""
    inputs = made_up_inputs(ring_ohm=1e-12, link_ohm=1e12)
    drawn = inputs.layout.drawn
    bare = switch.Drawn({role: 1e-9 for role in switch.ROLES}, {role: 1e-9 for role in switch.ROLES}, drawn.coupling_f,
                        drawn.net_f, {net: 0.0 for net in drawn.node_f}, {name: 1e-18 for name in drawn.line_h},
                        {role: 0.0 for role in switch.SHUNTS}, drawn.width_um, 0.0, drawn.ring_ohm, {}, drawn.line_f, {})
    layout = switch.Layout(True, drawn=bare)
    spiral = Spiral(3.0, 2.1, 60.0, 1)
    tank = switch.Tank(spiral, 5.0)
    found = switch.drawn_tank_hz(MadeUpDevice(), 40.0, tank, layout, "rx_shunt1")

    inductance, resistance, substrate = switch.coil(spiral)

    def susceptance(frequency):
        w = 2 * math.pi * frequency
        device = MadeUpDevice()
        body = 1j * w * device.junction * (1e-4 + 1j * w * (device.junction + device.well)) / (
            1e-4 + 1j * w * (2 * device.junction + device.well))
        gate = 1j * w * device.overlap * (1e-4 + 1j * w * device.overlap) / (1e-4 + 2j * w * device.overlap)
        coil = 1 / (resistance + 1j * w * inductance)
        return (1j * w * (device.coff + switch.cap_f(5.0) + substrate) + body + gate + coil).imag

    low, high = 20e9, 80e9
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if susceptance(middle) < 0 else (low, middle)
    assert found == pytest.approx(low, rel=1e-3)


@pytest.mark.parametrize("frequency, index", [(38.3e9, 0), (38.79e9, 0), (38.81e9, 1), (50e9, 6), (30e9, 0)])
def test_target_index_is_the_nearest_level(frequency, index):
    assert switch.target_index(frequency) == index


def test_node_resonance_lies_under_the_tank_with_the_lines():
    """The whole node holds its RF lines' capacitance as well, so it resonates lower than the tank rule's
    stage."""
    design, inputs = made_up_design(), made_up_inputs()
    for role in switch.SHUNTS:
        assert switch.node_resonance_hz(design, inputs, role) < switch.tank_resonance_hz(design, inputs, role)


def test_inputs_need_both_drawn_files():
    with pytest.raises(switch.SwitchError, match="give both or neither"):
        switch.read_inputs("limits.toml", "fit.toml", "extraction.toml", "resonance.toml", drawn="parasitics.toml")
    with pytest.raises(switch.SwitchError, match="give both or neither"):
        switch.read_inputs("limits.toml", "fit.toml", "extraction.toml", "resonance.toml", fit_drawn="fit_drawn.toml")


def test_ladder_refuses_drawn_terms():
    inputs = made_up_inputs()
    with pytest.raises(switch.SwitchError, match="drawn_circuit"):
        switch.network(made_up_design(), None, 1.0, inputs.layout, True)


def test_kept_tank_stays_over_the_bound():
    """A cap kept within the settle bar of the lowest target still resonates at 38.2 GHz or above."""
    assert switch.TANK_TARGETS_HZ[0] * (1 - switch.SETTLE_TUNE) >= switch.TANK_LEAST_HZ
    assert np.allclose(np.diff(switch.TANK_TARGETS_HZ), 1e9, rtol=1e-12, atol=0)


def grid_search(monkeypatch, nodes):
    """A search whose tank at a target is the target itself, with the whole node at nodes[target]."""
    monkeypatch.setattr(switch.Search, "tuned_tank", lambda self, fingers, role, target: target)
    monkeypatch.setattr(switch, "whole_node_hz", lambda ring_point, width, tank, layout, role, gate: nodes[tank])
    return switch.Search(made_up_inputs())


@pytest.mark.parametrize("node_hz, kept", [(switch.NODE_LEAST_HZ, 0), (switch.NODE_LEAST_HZ - 1e6, 1)])
def test_a_node_under_its_floor_raises_the_target(monkeypatch, node_hz, kept):
    search = grid_search(monkeypatch, {0: node_hz, 1: node_hz + 0.9e9})
    assert search.tank(20, "rx_shunt2", 0) == kept


def test_a_node_under_its_floor_stays_where_the_target_above_passes_39_ghz(monkeypatch):
    search = grid_search(monkeypatch, {0: 35.0e9, 1: switch.TUNE_HZ + 1e6})
    assert search.tank(20, "rx_shunt2", 0) == 0


@pytest.mark.parametrize("node_hz, kept", [(switch.TUNE_HZ, 2), (switch.TUNE_HZ + 1e6, 1)])
def test_a_node_past_39_ghz_holds_the_target_below(monkeypatch, node_hz, kept):
    search = grid_search(monkeypatch, {1: 38.1e9, 2: node_hz})
    assert search.tank(20, "rx_shunt2", 2) == kept


def test_the_top_target_stays_under_the_floor(monkeypatch):
    top = len(switch.TANK_TARGETS_HZ) - 1
    search = grid_search(monkeypatch, {top: 34.0e9})
    assert search.tank(20, "rx_shunt2", top) == top


def test_sized_gate_resistor_scales_the_gate_branch():
    """At 150 um the made-up gate fit sizes 6660 ohm (1 ns over 150 fF, rounded down to 10 ohm), so the gate branch
    of 100 uS through the fit's 10 kohm gains 100 uS (10000 / 6660 - 1) = 50.15 uS; at 40 um it keeps 10 kohm."""
    inputs = made_up_inputs()
    assert switch.gate_ohm(inputs, 40.0) == switch.RESISTOR_MOST
    assert switch.gate_ohm(inputs, 150.0) == 6660.0
    wide = switch.replace(made_up_design(), fingers={**made_up_design().fingers, "rx_shunt2": 75})
    circuit = switch.drawn_circuit(wide, inputs, ("tt", 27.0), True)
    added = [value for tag, _, value in circuit.elements if tag.startswith("gate:")]
    assert [tag for tag, _, _ in circuit.elements if tag.startswith("gate:")] == ["gate:rx_shunt2"]
    assert added[0][..., 0, 0].real == pytest.approx(np.full(9, 1e-4 * (10000 / 6660 - 1)), rel=1e-9, abs=0)


def test_wiring_per_width_against_the_pi_section():
    """The extracted 60 um cell's drain less the bare device's, with source and ring grounded, over 60 um: the
    same bare device worked from the fit's pi section, Y of the drain with the source grounded."""
    from pathlib import Path
    from bonpole import tomlfile
    root = Path(__file__).resolve().parents[1]
    ring_point = drawn_fit.read(root / "designs/tr_switch/fit_drawn.toml")[switch.TUNE_POINT]
    entry = next(entry for entry in tomlfile.read(root / "designs/tr_switch/resonance.toml")["resonator"]
                 if entry["cell"] == "resonator_w60")
    pi = ring_point.pi(60.0, False, [switch.TUNE_HZ])
    bare = (pi.ya[0] + 1 / pi.z[0]).imag / (2 * math.pi * switch.TUNE_HZ)
    by_hand = (entry["extracted_device_ff"] * 1e-15 - bare) / 60.0
    found = switch.drawn_wiring_f_um(root / "designs/tr_switch/resonance.toml", ring_point)
    assert found == pytest.approx(by_hand, rel=1e-9, abs=0)
    assert 0.1e-15 < found < 0.3e-15


def test_tank_on_a_floating_return_is_the_split_tank_when_tied_down():
    """The opened-ground fault builds the tank element by element; tied to ground through 1 TS it must give the
    closed form that every other stage uses."""
    layout = made_up_inputs().layout
    tank = switch.Tank(Spiral(3.0, 2.1, 60.0, 1), 5.0)
    omega = 2 * math.pi * switch.FREQUENCIES_HZ
    circuit = twoport.Circuit()
    switch.add_tank(circuit, layout, "rx_shunt1", tank, switch.cap_f(5.0), omega, "node", "back")
    circuit.add("back", None, np.full_like(omega, 1e12, dtype=complex))
    closed = switch.split_tank(layout, "rx_shunt1", tank.spiral, switch.cap_f(5.0), omega)
    assert np.allclose(circuit.port_admittance(["node"])[..., 0, 0], closed, rtol=1e-9, atol=0)
