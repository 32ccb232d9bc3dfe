# ============================================================================
# test_pex_coils.py    inductor terminals moved to the wire nodes at their pins
# ============================================================================

import gzip
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "extract"))

import pex  # noqa: E402

EXTRACTED = ROOT / "build/extract/tr_switch_full.spice"


def item(net, node, layer, shape="polygon: (0,0;0,1;1,1;1,0)", kind="Wire Junction"):
    return (f"  <item>\n   <tags/>\n   <category>'[R] Extraction Result'.Networks.'Net {net}'.Nodes."
            f"'[{kind}] {node}, port net {net}.{node}, layer {layer}'</category>\n   <cell>top</cell>\n"
            f"   <values>\n    <value>{shape}</value>\n   </values>\n  </item>\n")


def box(x, y):
    return f"polygon: ({x - 0.5},{y - 0.5};{x - 0.5},{y + 0.5};{x + 0.5},{y + 0.5};{x + 0.5},{y - 0.5})"


def report(tmp_path, text):
    path = tmp_path / "top_k25d_pex_report.rdb.gz"
    with gzip.open(path, "wt") as stream:
        stream.write("<report-database>\n <items>\n" + text + " </items>\n</report-database>\n")
    return path


NETLIST = [
    ".subckt top A B VSS",
    "Rext_1 A A.$1.TopMetal2 0.01",
    "Rext_2 A.$1.TopMetal2 A.$2.TopMetal2 0.01",
    "Rext_3 B B.$3.TopMetal2 0.01",
    "Rext_4 B.$3.TopMetal2 B.$4.TopMetal2 0.01",
    "X$1 A B VSS inductor2 w=3e-06 s=2.1e-06 d=3.6e-05 nr_r=1",
    ".ends top",
]


def coil_line(lines):
    return next(line for line in lines if line.startswith("X$1 "))


# ----------------------------------------------------------------------------
# Nearest node
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_nearest_node_of_each_net_in_either_order(tmp_path, order):
    items = [item("A", "$1.TopMetal2", "TopMetal2", box(10, 0)), item("A", "$2.TopMetal2", "TopMetal2", box(2, 0)),
             item("B", "$3.TopMetal2", "TopMetal2", box(30, 0)), item("B", "$4.TopMetal2", "TopMetal2", box(9, 0))]
    nodes = pex.rdb_nodes(report(tmp_path, "".join(items[::order])))
    pins = [((0.0, 0.0, "TopMetal2", None), (7.0, 0.0, "TopMetal2", None))]
    lines = pex.attach_coils(list(NETLIST), pins, nodes, "case")
    assert coil_line(lines).split()[1:4] == ["A.$2.TopMetal2", "B.$4.TopMetal2", "VSS"]


def test_pins_either_way_round(tmp_path):
    items = [item("A", "$2.TopMetal2", "TopMetal2", box(0, 0)), item("B", "$4.TopMetal2", "TopMetal2", box(7, 0))]
    nodes = pex.rdb_nodes(report(tmp_path, "".join(items)))
    pins = [((7.0, 0.0, "TopMetal2", None), (0.0, 0.0, "TopMetal2", None))]
    lines = pex.attach_coils(list(NETLIST), pins, nodes, "case")
    assert coil_line(lines).split()[1:3] == ["A.$2.TopMetal2", "B.$4.TopMetal2"]


def test_node_on_another_metal_is_passed_over(tmp_path):
    lines = list(NETLIST) + ["Rext_5 A.$2.TopMetal2 A.$5.TopMetal1 1.1"]
    items = [item("A", "$5.TopMetal1", "TopMetal1", box(0, 0)), item("A", "$2.TopMetal2", "TopMetal2", box(20, 0)),
             item("B", "$4.TopMetal2", "TopMetal2", box(7, 0))]
    nodes = pex.rdb_nodes(report(tmp_path, "".join(items)))
    pins = [((0.0, 0.0, "TopMetal2", None), (7.0, 0.0, "TopMetal2", None))]
    assert coil_line(pex.attach_coils(lines, pins, nodes, "case")).split()[1] == "A.$2.TopMetal2"


def test_node_merged_out_of_the_netlist_is_passed_over(tmp_path):
    items = [item("A", "$9.TopMetal2", "TopMetal2", box(0, 0)), item("A", "$2.TopMetal2", "TopMetal2", box(5, 0)),
             item("B", "$4.TopMetal2", "TopMetal2", box(7, 0))]
    nodes = pex.rdb_nodes(report(tmp_path, "".join(items)))
    pins = [((0.0, 0.0, "TopMetal2", None), (7.0, 0.0, "TopMetal2", None))]
    assert coil_line(pex.attach_coils(list(NETLIST), pins, nodes, "case")).split()[1] == "A.$2.TopMetal2"


@pytest.mark.parametrize("far, passes", [(pex.COIL_REACH - 0.1, True), (pex.COIL_REACH + 0.1, False)])
def test_reach_limit(tmp_path, far, passes):
    items = [item("A", "$2.TopMetal2", "TopMetal2", box(-far, 0)), item("B", "$4.TopMetal2", "TopMetal2", box(7, 0))]
    nodes = pex.rdb_nodes(report(tmp_path, "".join(items)))
    pins = [((0.0, 0.0, "TopMetal2", None), (7.0, 0.0, "TopMetal2", None))]
    if passes:
        assert coil_line(pex.attach_coils(list(NETLIST), pins, nodes, "case")).split()[1] == "A.$2.TopMetal2"
    else:
        with pytest.raises(pex.PexError, match="no wire node of its nets within"):
            pex.attach_coils(list(NETLIST), pins, nodes, "case")


def test_two_coils_on_one_marker_fail(tmp_path):
    lines = list(NETLIST[:-1]) + ["X$2 A B VSS inductor2 w=3e-06 s=2.1e-06 d=3.6e-05 nr_r=1", ".ends top"]
    items = [item("A", "$2.TopMetal2", "TopMetal2", box(0, 0)), item("B", "$4.TopMetal2", "TopMetal2", box(7, 0))]
    nodes = pex.rdb_nodes(report(tmp_path, "".join(items)))
    pins = [((0.0, 0.0, "TopMetal2", None), (7.0, 0.0, "TopMetal2", None)), ((200.0, 0.0, "TopMetal2", None), (207.0, 0.0, "TopMetal2", None))]
    with pytest.raises(pex.PexError, match="both lie nearest to one inductor marker"):
        pex.attach_coils(lines, pins, nodes, "case")


def test_coil_count_against_markers_fails(tmp_path):
    nodes = pex.rdb_nodes(report(tmp_path, item("A", "$2.TopMetal2", "TopMetal2", box(0, 0))))
    with pytest.raises(pex.PexError, match="1 inductor2 devices against 0 inductor markers"):
        pex.attach_coils(list(NETLIST), [], nodes, "case")


# ----------------------------------------------------------------------------
# kpex's report
# ----------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    with pytest.raises(pex.PexError, match="does not read"):
        pex.rdb_nodes(tmp_path / "none.rdb.gz")


def test_garbled_shape_fails(tmp_path):
    with pytest.raises(pex.PexError, match="does not read"):
        pex.rdb_nodes(report(tmp_path, item("A", "$2.TopMetal2", "TopMetal2", "polygon: (0,zero;1,1)")))


def test_node_without_shape_fails(tmp_path):
    text = item("A", "$2.TopMetal2", "TopMetal2", None).replace("<value>polygon: (0,0;0,1;1,1;1,0)</value>", "")
    with pytest.raises(pex.PexError, match="has no shape"):
        pex.rdb_nodes(report(tmp_path, text))


def test_report_without_nodes_fails(tmp_path):
    with pytest.raises(pex.PexError, match="names no wire node"):
        pex.rdb_nodes(report(tmp_path, item("A", "P0.nSD", "nSD", kind="Device Terminal")))


def test_centre_of_node_shape(tmp_path):
    nodes = pex.rdb_nodes(report(tmp_path, item("A", "$2.TopMetal2", "TopMetal2", "polygon: (2,4;2,6;4,6;4,4)")))
    assert nodes == {"A.$2.TopMetal2": (3.0, 5.0)}


# ----------------------------------------------------------------------------
# Pins of the drawn inductors
# ----------------------------------------------------------------------------

def layout(tmp_path, pins=((1.0, 0.0), (5.0, 0.0)), lead=(134, 2), wire=True):
    drawn = db.Layout()
    drawn.dbu = 0.001
    top = drawn.create_cell("top")
    top.shapes(drawn.layer(27, 0)).insert(db.DBox(-10, 0, 16, 20))
    for x, y in pins:
        top.shapes(drawn.layer(27, 2)).insert(db.DBox(x - 0.5, y, x + 0.5, y + 1))
        if lead:
            top.shapes(drawn.layer(*lead)).insert(db.DBox(x - 0.5, y, x + 0.5, y + 1))
            if wire:
                top.shapes(drawn.layer(lead[0], 0)).insert(db.DBox(x - 0.5, y - 5, x + 0.5, y + 1))
    path = tmp_path / "top.gds"
    drawn.write(str(path))
    return path


def test_pins_of_a_marker(tmp_path):
    (first, second), = pex.coil_pins(layout(tmp_path), "top")
    assert sorted(pin[:3] for pin in (first, second)) == [(1.0, 0.5, "TopMetal2"), (5.0, 0.5, "TopMetal2")]
    # Each lead is the wire outside the marker, 1 um wide and 5 um long
    for x, _, _, (hull,) in (first, second):
        assert sorted(hull) == sorted([(x - 0.5, -5.0), (x - 0.5, 0.0), (x + 0.5, 0.0), (x + 0.5, -5.0)])


def test_pin_without_a_lead_fails(tmp_path):
    with pytest.raises(pex.PexError, match="has no TopMetal2 outside the marker"):
        pex.coil_pins(layout(tmp_path, wire=False), "top")


def test_node_on_the_lead_before_a_nearer_one_off_it(tmp_path):
    """The drawn case: the resonator's pad of the same net lay 0.3 um nearer than the line band that the lead joins."""
    lines = list(NETLIST) + ["Rext_5 A.$2.TopMetal2 A.$6.TopMetal2 0.01"]
    items = [item("A", "$6.TopMetal2", "TopMetal2", box(0, 1)), item("A", "$2.TopMetal2", "TopMetal2", box(0, -4)),
             item("B", "$4.TopMetal2", "TopMetal2", box(7, -4))]
    nodes = pex.rdb_nodes(report(tmp_path, "".join(items)))
    lead = [[(-1.0, -5.0), (-1.0, 0.0), (1.0, 0.0), (1.0, -5.0)]]
    pins = [((0.0, 0.0, "TopMetal2", lead), (7.0, 0.0, "TopMetal2", None))]
    assert coil_line(pex.attach_coils(lines, pins, nodes, "case")).split()[1] == "A.$2.TopMetal2"


def test_marker_with_one_pin_fails(tmp_path):
    with pytest.raises(pex.PexError, match="holds 1 pins"):
        pex.coil_pins(layout(tmp_path, pins=((1.0, 0.0),)), "top")


def test_pin_on_no_lead_layer_fails(tmp_path):
    with pytest.raises(pex.PexError, match="lies on 0 pin layers"):
        pex.coil_pins(layout(tmp_path, lead=None), "top")


def test_drawn_coils_sit_on_wires():
    """Every inductor of the extracted switch has both terminals on wire nodes of its pin metal: TopMetal2, or
    TopMetal1 where the PCell draws the pins of a coil of two turns."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing, run make first")
    coils = [line.split() for line in EXTRACTED.read_text().splitlines() if line.startswith("X") and " inductor2 " in line]
    assert len(coils) == 4
    for words in coils:
        turns = next(word for word in words if word.startswith("nr_r=")).split("=")[1]
        metals = ("TopMetal1", "TopMetal2") if int(turns) > 1 else ("TopMetal2",)
        for node in words[1:3]:
            wire, _, metal = node.rpartition(".")
            assert "." in wire and metal in metals, f"{words[0]} keeps {node}"
