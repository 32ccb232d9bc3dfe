# ============================================================================
# test_pex_inductor.py    inductor entries and markers of the kpex run
# ============================================================================

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "extract"))

import pex  # noqa: E402

CASES   = Path(__file__).parent / "cases" / "pex"
KPEX_PY = ROOT / "build/kpex/bin/python"
PORTS   = ["P", "N", "VSS"]

IND_MARK, TOPVIA2 = (27, 0), (133, 0)


def kit_technology():
    if not KPEX_PY.is_file():
        pytest.fail(f"{KPEX_PY} is missing; run make build/kpex/done")
    done = subprocess.run([KPEX_PY, "-c", "import sysconfig; print(sysconfig.get_paths()['purelib'])"],
                          capture_output=True, text=True, check=True)
    path = Path(done.stdout.strip()) / pex.tomllib.loads(pex.CONFIG.read_text())["technology"]
    if not path.is_file():
        pytest.fail(f"kpex's technology file {path} is missing; run make build/kpex/done")
    return path


def config(technology):
    return pex.Config("0.6.12", technology, technology.parent / "unused.lvs")


def entries(items, name):
    return [item for item in items if item.get("layer_info", {}).get("name") == name or item.get("model_name") == name]


# ----------------------------------------------------------------------------
# Technology file
# ----------------------------------------------------------------------------

def test_inductor_entries_added_once(tmp_path):
    source = kit_technology()
    original = json.loads(source.read_text())
    path = pex.technology(config(source), tmp_path)
    assert path == tmp_path / "tech.pb.json"
    table = json.loads(path.read_text())

    layers = table["lvs_computed_layers"]
    models = table["device_models"]["device_model_mappings"]
    assert entries(original["lvs_computed_layers"], "ind_pin") == []
    assert entries(original["device_models"]["device_model_mappings"], "inductor2") == []
    pin, = entries(layers, "ind_pin")
    model, = entries(models, "inductor2")
    assert pin["layer_info"]["drw_gds_pair"] == {"layer": 126, "datatype": 2}
    assert model["lvs_device_class_name"] == "inductor"
    assert model["terminal_names"] == ["inductor_1", "inductor_2", "inductor_sub"]

    layers.remove(pin)
    models.remove(model)
    assert table == original


def test_kit_file_left_unchanged(tmp_path):
    source = kit_technology()
    before = source.read_bytes()
    pex.technology(config(source), tmp_path)
    table = json.loads(pex.technology(config(source), tmp_path).read_text())
    assert source.read_bytes() == before
    assert len(entries(table["lvs_computed_layers"], "ind_pin")) == 1


def test_technology_not_json_fails(tmp_path):
    source = tmp_path / "garbled_tech.pb.json"
    source.write_text('{"name": "sg13g2", "layers": [\n')
    (tmp_path / "run").mkdir()
    with pytest.raises(pex.PexError, match="garbled_tech.pb.json cannot take the inductor entries"):
        pex.technology(config(source), tmp_path / "run")
    assert not (tmp_path / "run/tech.pb.json").exists()


@pytest.mark.parametrize("drop", ["lvs_computed_layers", "device_models"])
def test_technology_without_section_fails(tmp_path, drop):
    table = json.loads(kit_technology().read_text())
    del table[drop]
    source = tmp_path / "partial_tech.pb.json"
    source.write_text(json.dumps(table))
    (tmp_path / "run").mkdir()
    with pytest.raises(pex.PexError, match=f"cannot take the inductor entries: '{drop}'"):
        pex.technology(config(source), tmp_path / "run")


def test_missing_technology_fails(tmp_path):
    with pytest.raises(pex.PexError, match="cannot take the inductor entries"):
        pex.technology(config(tmp_path / "none.pb.json"), tmp_path)


# ----------------------------------------------------------------------------
# TopVia2 cuts inside inductor markers
# ----------------------------------------------------------------------------

def box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def coil_layout(path, marker=True):
    """A top cell with a placed coil cell.

    The coil holds a marker from 0 to 20 um and three cuts: one inside, one
    across the marker's edge by 1 nm and one 1 nm past it. The top cell holds
    one cut of its own, away from the coil.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top, coil = layout.create_cell("top"), layout.create_cell("coil")
    if marker:
        box(coil, layout, IND_MARK, 0, 0, 20, 20)
    box(coil, layout, TOPVIA2, 5, 5, 5.9, 5.9)
    box(coil, layout, TOPVIA2, 19.101, 10, 20.001, 10.9)
    box(coil, layout, TOPVIA2, 20.001, 12, 20.901, 12.9)
    box(top, layout, TOPVIA2, -5, -5, -4.1, -4.1)
    top.insert(db.DCellInstArray(coil.cell_index(), db.DTrans(db.DVector(10, 20))))
    layout.write(str(path))
    return path


def cuts(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    shapes = db.Region(layout.cell(cell).shapes(layout.layer(*TOPVIA2)))
    corners = [shape.bbox().to_dtype(layout.dbu).p1 for shape in shapes.each()]
    return sorted((corner.x, corner.y) for corner in corners)


def test_cuts_inside_marker_removed(tmp_path):
    gds = coil_layout(tmp_path / "coil.gds")
    (tmp_path / "run").mkdir()
    copy, removed = pex.layout_for_kpex(gds, "top", tmp_path / "run")
    assert (copy, removed) == (tmp_path / "run/top.kpex.gds", 2)
    assert cuts(copy, "coil") == [(20.001, 12)]
    assert cuts(copy, "top") == [(-5, -5)]
    assert len(cuts(gds, "coil")) == 3


def test_top_cut_over_child_marker_removed(tmp_path):
    """A TopVia2 cut of the top cell over a placed coil's marker, as the generator draws for pins on TopMetal2."""
    layout = db.Layout()
    top, coil = layout.create_cell("top"), layout.create_cell("coil")
    box(coil, layout, IND_MARK, 0, 0, 20, 20)
    box(top, layout, TOPVIA2, 15, 25, 15.9, 25.9)
    top.insert(db.DCellInstArray(coil.cell_index(), db.DTrans(db.DVector(10, 20))))
    gds = tmp_path / "over.gds"
    layout.write(str(gds))
    (tmp_path / "run").mkdir()
    copy, removed = pex.layout_for_kpex(gds, "top", tmp_path / "run")
    assert removed == 1 and cuts(copy, "top") == []


def test_layout_without_marker_is_kept(tmp_path):
    gds = coil_layout(tmp_path / "coil.gds", marker=False)
    (tmp_path / "run").mkdir()
    assert pex.layout_for_kpex(gds, "top", tmp_path / "run") == (gds, 0)
    assert list((tmp_path / "run").iterdir()) == []


def test_marker_without_cuts_inside_is_kept(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("top")
    box(top, layout, IND_MARK, 0, 0, 20, 20)
    box(top, layout, TOPVIA2, 20.001, 0, 20.901, 0.9)
    gds = tmp_path / "apart.gds"
    layout.write(str(gds))
    assert pex.layout_for_kpex(gds, "top", tmp_path) == (gds, 0)


def test_unreadable_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("this is not a layout\n")
    with pytest.raises(pex.PexError, match="garbled.gds does not read"):
        pex.layout_for_kpex(gds, "top", tmp_path)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(pex.PexError, match="none.gds does not read"):
        pex.layout_for_kpex(tmp_path / "none.gds", "top", tmp_path)


def test_missing_cell_fails(tmp_path):
    gds = coil_layout(tmp_path / "coil.gds")
    with pytest.raises(pex.PexError, match="holds no cell resonator_w60"):
        pex.layout_for_kpex(gds, "resonator_w60", tmp_path)


# ----------------------------------------------------------------------------
# Port attachment with an inductor
# ----------------------------------------------------------------------------

def case(name):
    return pex.read_netlist((CASES / name).read_text(), name)["cell"]


def test_inductor_on_ports_passes():
    assert pex.unattached_ports(case("inductor_ports.spice"), PORTS) == []


@pytest.mark.parametrize("port", ["P", "N"])
def test_cap_terminal_on_port_fails(port):
    assert pex.unattached_ports(case(f"cmim_on_{port}.spice"), PORTS) == [f"port {port} of cell is not attached at its label"]
