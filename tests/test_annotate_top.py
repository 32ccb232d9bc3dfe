# ============================================================================
# test_annotate_top.py    whole-switch netlist against its sizing
# ============================================================================

import tomllib
from pathlib import Path

import pytest

from bonpole import sizes, tomlfile
from bonpole.annotate import AnnotateError, annotate_sized_fet, annotate_top
from bonpole.spice import number

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/tr_switch.spice"
SIZING  = ROOT / "designs/tr_switch/sizing.toml"
DESIGN  = ROOT / "designs/tr_switch"
TABLE   = tomllib.loads(SIZING.read_text())

# Instances of the top: cell, then G D S VDD VSS as drawn in tr_switch.sch
TOP = {
    "XTS":  ("switch_fet_tx_series", "txen_t ANT    TX     VDD VSS"),
    "XTH":  ("switch_fet_tx_shunt",  "txen_b TX     VSS    VDD VSS"),
    "XRS":  ("switch_fet_rx_series", "txen_b ANT    rx_mid VDD VSS"),
    "XRH1": ("switch_fet_rx_shunt1", "txen_t rx_mid VSS    VDD VSS"),
    "XRH2": ("switch_fet_rx_shunt2", "txen_t RX     VSS    VDD VSS"),
}


class Instance:
    def __init__(self, line):
        tokens = line.split()
        self.nodes = [token for token in tokens[1:] if "=" not in token]
        self.values = dict(token.split("=", 1) for token in tokens if "=" in token)

    def value(self, key):
        found = number(self.values[key])
        assert found is not None, f"{key}={self.values[key]} is not a SPICE number"
        return found


@pytest.fixture(scope="module")
def cells():
    """{subcircuit: {instance: Instance}} of the annotated netlist."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run make build/netlist/tr_switch.spice")
    found, current = {}, None
    for line in NETLIST.read_text().splitlines():
        if line.startswith(".subckt "):
            current = found.setdefault(line.split()[1], {})
        elif line.startswith(".ends"):
            current = None
        elif current is not None and line[:1] in "XxRrCcLl" and line.strip():
            current[line.split()[0]] = Instance(line)
    return found


def same_um(value, um):
    return value == pytest.approx(um * 1e-6, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Netlist against sizing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("entry", TABLE["device"], ids=lambda entry: entry["role"])
def test_device_sizes(cells, entry):
    cell = cells[f"switch_fet_{entry['role']}"]
    device, gate, body = cell["XM1"], cell["XR1"], cell["XR2"]
    assert same_um(device.value("w"), entry["width_um"])
    assert device.value("ng") == entry["fingers"]
    assert gate.nodes[-1] == body.nodes[-1] == "rhigh"
    assert same_um(gate.value("l"), entry["gate_l_um"])
    assert same_um(body.value("l"), entry["body_l_um"])


@pytest.mark.parametrize("entry", TABLE["resonator"], ids=lambda entry: entry["role"])
def test_resonator_sizes(cells, entry):
    cell = cells[entry["cell"]]
    coil, cap = cell["XL1"], cell["XC1"]
    for key in ("w", "s", "d"):
        assert same_um(coil.value(key), entry[f"{key}_um"]), key
    assert coil.value("nr_r") == entry["nr_r"]
    assert same_um(cap.value("w"), entry["cap_um"])
    assert same_um(cap.value("l"), entry["cap_um"])


def test_link_coil(cells):
    coil, link = cells["tr_switch"]["XL1"], TABLE["link"]
    for key in ("w", "s", "d"):
        assert same_um(coil.value(key), link[f"{key}_um"]), key
    assert coil.value("nr_r") == link["nr_r"]


def test_bleeds(cells):
    length = sizes.rhigh_length_um(TABLE["assumption"]["bleed_ohm"])
    for name in ("XRA", "XRT", "XRR"):
        bleed = cells["tr_switch"][name]
        assert bleed.nodes[-1] == "rhigh" and bleed.nodes[1] == "VSS", name
        assert same_um(bleed.value("l"), length), name


def test_top_instances(cells):
    assert {entry["instance"]: entry["cell"] for entry in TABLE["device"]} == {name: cell for name, (cell, _) in TOP.items()}
    top = cells["tr_switch"]
    for name, (cell, nets) in TOP.items():
        assert top[name].nodes == nets.split() + [cell], name


# ----------------------------------------------------------------------------
# Annotation faults
# ----------------------------------------------------------------------------

def test_sizing_without_link_fails(tmp_path):
    table = dict(TABLE)
    del table["link"]
    sizing = tmp_path / "sizing.toml"
    tomlfile.write(sizing, table, "# sizing.toml    edited copy without its link coil")
    with pytest.raises(AnnotateError, match=r"sizing.toml: needs a \[link\] table"):
        annotate_top(DESIGN / "tr_switch.sch", sizing, tmp_path / "tr_switch.sch")
    assert not (tmp_path / "tr_switch.sch").exists()


def test_cell_absent_from_sizing_fails(tmp_path):
    with pytest.raises(AnnotateError, match="holds 0 devices named switch_fet_rx_shunt3"):
        annotate_sized_fet(DESIGN / "switch_fet.sch", SIZING, tmp_path / "switch_fet_rx_shunt3.sch")
