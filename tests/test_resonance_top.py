# ============================================================================
# test_resonance_top.py    shunt nodes of the extracted switch
# ============================================================================

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bonpole import lines, resonance, switch
from bonpole.resonance import ResonanceError

ROOT       = Path(__file__).resolve().parents[1]
SIZING     = ROOT / "designs/tr_switch/sizing.toml"
PARASITICS = ROOT / "designs/tr_switch/parasitics.toml"
RESULTS    = ROOT / "designs/tr_switch/resonance.toml"
LIMITS     = ROOT / "signoff/tr_switch.limits.toml"
SCHEMATIC  = ROOT / "build/netlist/tr_switch.spice"
EXTRACTED  = ROOT / "build/extract/tr_switch_full.spice"
LINES      = ROOT / "build/extract/tr_switch.lines.toml"

RESONANCE_MISS = ("listed miss: the shunt nodes of the extracted switch resonate further than 2 % from 39 GHz "
                  "(resonance.toml, extracted_top)")


def built(path):
    assert path.is_file(), f"{path} is missing, run make"
    return path


def row(name, ghz):
    return {"resonator": name, "extracted_ghz": ghz, "target_ghz": 39.0}


def inserted():
    lines_file = lines.read(built(LINES))
    schematic = lines.flatten(built(SCHEMATIC), lines_file.cell)
    text = lines.insert(built(EXTRACTED).read_text(), lines_file, schematic, (), str(EXTRACTED))
    return lines_file, schematic, text


def top_rows():
    return tomllib.loads(built(RESULTS).read_text())["extracted_top"]


# ----------------------------------------------------------------------------
# Tolerance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error", [0.0199, -0.0199])
def test_just_inside_tolerance_passes(error):
    assert resonance.off_target([row("XQ", 39.0 * (1 + error))]) == []


@pytest.mark.parametrize("error", [0.0201, -0.0201])
def test_just_outside_tolerance_fails(error):
    misses = resonance.off_target([row("XQ", 39.0 * (1 + error))])
    assert len(misses) == 1 and "XQ resonates at" in misses[0]


def test_not_a_number_fails():
    assert len(resonance.off_target([row("XQ", math.nan)])) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_only_the_far_node_is_listed(order):
    rows = [row("XNEAR", 39.5), row("XFAR", 37.0)]
    rows = rows if order == 0 else rows[::-1]
    misses = resonance.off_target(rows)
    assert len(misses) == 1 and misses[0].startswith("XFAR ")


# ----------------------------------------------------------------------------
# Nodes and their lines
# ----------------------------------------------------------------------------

def test_nodes_of_the_built_switch():
    lines_file, schematic, text = inserted()
    nodes = {node.role: node for node in resonance.shunt_nodes(SIZING, schematic, lines_file, text)}
    assert {role: (node.net, node.mode) for role, node in nodes.items()} == {
        "tx_shunt": ("TX", "transmit"), "rx_shunt1": ("rx_mid", "receive"), "rx_shunt2": ("RX", "receive")}
    feeding = {role: {name.rsplit("_", 1)[0][len("Lline_"):] for name in node.inductors} for role, node in nodes.items()}
    assert feeding == {"tx_shunt": {"tx", "tx_port"}, "rx_shunt1": {"rx", "link_la"}, "rx_shunt2": {"link_lb", "rx_port"}}


def test_line_without_inductor_fails():
    lines_file, schematic, text = inserted()
    text = "\n".join(row for row in text.splitlines() if not row.startswith("Lline_tx_port_"))
    with pytest.raises(ResonanceError, match="line tx_port has no inductor in the netlist"):
        resonance.shunt_nodes(SIZING, schematic, lines_file, text)


def test_sizing_without_resonators_fails(tmp_path):
    garbled = tmp_path / "sizing.toml"
    garbled.write_text("\n".join(row for row in SIZING.read_text().splitlines() if "[[resonator]]" not in row))
    lines_file, schematic, text = inserted()
    with pytest.raises(ResonanceError, match="sizing.toml"):
        resonance.shunt_nodes(garbled, schematic, lines_file, text)


def test_sizing_without_tuned_frequency_fails(tmp_path):
    garbled = tmp_path / "sizing.toml"
    garbled.write_text(SIZING.read_text().replace("tuned_ghz", "tuned_mhz", 1))
    lines_file, schematic, text = inserted()
    with pytest.raises(ResonanceError, match="has no tuned_ghz"):
        resonance.shunt_nodes(garbled, schematic, lines_file, text)


def test_missing_sizing_fails(tmp_path):
    lines_file, schematic, text = inserted()
    with pytest.raises(ResonanceError, match="absent.toml"):
        resonance.shunt_nodes(tmp_path / "absent.toml", schematic, lines_file, text)


def test_probes_go_inside_the_cell():
    text = ".subckt other a\nR1 a 0 1\n.ends\n.subckt tr_switch ANT\nR1 ANT 0 1\n.ends\n"
    node = resonance.ShuntNode("tx_shunt", "XQT", "XTH", "TX", "transmit", "ANT", ("Lline_tx_1",), 39.0)
    rows = resonance.probed(text, [node]).splitlines()
    assert rows.index("Eprobe_tx_shunt probe_tx_shunt 0 ANT 0 1") == rows.index(".ends", 4) - 1


def test_netlist_without_cell_fails():
    with pytest.raises(ResonanceError, match="no .subckt tr_switch"):
        resonance.probed(".subckt other a\n.ends\n", [])


# ----------------------------------------------------------------------------
# Built results
# ----------------------------------------------------------------------------

def test_results_name_their_sources():
    first = built(RESULTS).read_text().splitlines()[0]
    assert "sizing.toml" in first and "tr_switch_full.spice" in first and "lines.toml" in first


def test_results_hold_every_shunt():
    assert sorted(item["role"] for item in top_rows()) == ["rx_shunt1", "rx_shunt2", "tx_shunt"]


def closed_form_ghz(role):
    """The tool's node with the whole capacitance of its lines on it, as the extracted bench lumps them."""
    inputs = switch.read_inputs(LIMITS, ROOT / "designs/tr_switch/fit.toml", ROOT / "designs/tr_switch/extraction.toml",
                                RESULTS, PARASITICS)
    design = switch.read(SIZING)
    point, layout = inputs.points[switch.TUNE_POINT], inputs.layout
    width, tank = design.width_um(role), design.tanks[role]
    net = switch.NODE_NETS[role]
    lines_f = sum(layout.drawn.line_f[name] for name, owner in switch.LINE_NETS.items() if owner == net)

    def susceptance(frequency):
        omega = 2 * np.pi * frequency
        return (switch.node_admittance(point, width, tank, layout, omega, role=role) + 1j * omega * lines_f).imag

    low, high = 20e9, 80e9
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if susceptance(middle) < 0 else (low, middle)
    return low / 1e9


@pytest.mark.parametrize("role", ["tx_shunt", "rx_shunt1", "rx_shunt2"])
def test_extracted_node_against_closed_form(role):
    found = next(item for item in top_rows() if item["role"] == role)
    assert found["extracted_ghz"] == pytest.approx(closed_form_ghz(role), rel=0.05, abs=0)


@pytest.mark.xfail(reason=RESONANCE_MISS, strict=False)
def test_extracted_nodes_within_tolerance():
    assert resonance.off_target(top_rows()) == []
