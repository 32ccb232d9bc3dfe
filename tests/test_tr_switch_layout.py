# ============================================================================
# test_tr_switch_layout.py    whole switch generator and its lines file
# ============================================================================

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT      = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "designs/tr_switch/tr_switch_layout.py"
SIZING    = ROOT / "designs/tr_switch/sizing.toml"
CELL      = "tr_switch"

TM1, TM2          = (126, 0), (134, 0)
TM2_PIN, TM2_TEXT = (134, 2), (134, 25)
TM1_TEXT          = (126, 25)
M1_TEXT           = (8, 25)
PORTS             = ("ANT", "TX", "RX", "TXEN", "VDD", "VSS")
BODIES            = ("XTS_body", "XTH_body", "XRS_body", "XRH1_body", "XRH2_body")


def generate(folder, sizing=SIZING):
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout",
                       KLAYOUT_PYTHONPATH=str(ROOT))
    gds, lines = folder / f"{CELL}.gds", folder / f"{CELL}.lines.toml"
    done = subprocess.run(["klayout", "-zz", "-r", str(GENERATOR), "-rd", f"sizing={sizing}", "-rd", f"gds={gds}",
                           "-rd", f"lines={lines}"], capture_output=True, text=True, env=environment, timeout=300)
    return done, gds, lines


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    done, gds, lines = generate(tmp_path_factory.mktemp("tr_switch"))
    assert done.returncode == 0, done.stdout + done.stderr
    layout = db.Layout()
    layout.read(str(gds))
    with lines.open("rb") as stream:
        table = tomllib.load(stream)
    return layout, layout.cell(CELL), table


def entry(table, name):
    found = [line for line in table["line"] if line["name"] == name]
    assert len(found) == 1, f"the lines file holds {len(found)} entries named {name}"
    return found[0]


def texts(layout, cell, layer):
    return {shape.text_string: shape.text_dpos for shape in cell.shapes(layout.layer(*layer)).each() if shape.is_text()}


# ----------------------------------------------------------------------------
# Lines file
# ----------------------------------------------------------------------------

def test_antenna_line_by_hand(drawn):
    # Grover's bar: 2e-7 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l), TopMetal2 3 um thick
    line = entry(drawn[2], "ant")
    length, width = line["length_um"], line["width_um"]
    section = width + 3.0
    by_hand = 2e-7 * length * 1e-6 * (math.log(2 * length / section) + 0.5 + 0.2235 * section / length) * 1e12
    assert line["metal"] == "TopMetal2" and width == 10.0
    assert line["inductance_ph"] == pytest.approx(by_hand, rel=0.002)
    # 160 um of 10 um line is about 120 pH, so a factor of two cannot pass
    assert 0.5 < line["inductance_ph"] / (0.75 * length) < 1.5


def test_antenna_line_as_drawn(drawn):
    # The ANT label sits at the top edge on the line; the entry runs from there to the middle of the line band
    layout, cell, table = drawn
    label = texts(layout, cell, TM2_TEXT)["ANT"]
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*TM2))).merged()
    probe = db.Region(db.Box(db.DPoint(label.x, label.y).to_itype(layout.dbu), db.DPoint(label.x, label.y).to_itype(layout.dbu)).enlarged(1, 1))
    piece = metal.interacting(probe)
    assert piece.count() == 1
    top_y = piece.bbox().top * layout.dbu
    assert top_y == pytest.approx(table["height_um"], abs=0.01)
    assert entry(table, "ant")["length_um"] > 0.5 * table["height_um"]


def test_every_shunt_grounded_in_lines(drawn):
    table = drawn[2]
    terminals = {terminal for line in table["line"] if line["kind"] == "ground" for terminal in line["terminals"]}
    assert {"XTH.S", "XRH1.S", "XRH2.S", "XQT.N", "XQR1.N", "XQR2.N"} <= terminals


def test_every_rf_line_listed(drawn):
    names = {line["name"] for line in drawn[2]["line"]}
    assert {"ant", "tx", "rx", "tx_port", "rx_port", "link_la", "link_lb"} <= names


def test_area_matches_drawing(drawn):
    layout, cell, table = drawn
    box = cell.dbbox()
    assert box.width() == pytest.approx(table["width_um"], abs=0.01)
    assert box.height() == pytest.approx(table["height_um"], abs=0.01)


# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

def test_ports_labelled_at_edge(drawn):
    layout, cell, table = drawn
    labels = {**texts(layout, cell, TM2_TEXT), **texts(layout, cell, TM1_TEXT)}
    box = cell.dbbox()
    for port in PORTS:
        assert port in labels, f"port {port} has no label in the top cell"
        at = labels[port]
        edge = min(at.x - box.left, box.right - at.x, at.y - box.bottom, box.top - at.y)
        assert edge < 1.0, f"port {port} is labelled {edge:.2f} um inside the edge"


def test_bodies_labelled(drawn):
    layout, cell, _ = drawn
    assert set(BODIES) <= set(texts(layout, cell, M1_TEXT))


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_missing_sizing_fails(tmp_path):
    done, gds, lines = generate(tmp_path, tmp_path / "none.toml")
    assert done.returncode != 0
    assert "none.toml" in done.stdout + done.stderr
    assert not lines.exists()


def test_garbled_sizing_fails(tmp_path):
    garbled = tmp_path / "sizing.toml"
    text = SIZING.read_text()
    garbled.write_text(re.sub(r"(?m)^width_um(\s*)= [0-9.]+$", lambda match: f"width_um{match[1]}= \"wide\"", text, count=1))
    assert garbled.read_text() != text
    done, _, lines = generate(tmp_path, garbled)
    assert done.returncode != 0
    assert "width_um" in done.stdout + done.stderr
    assert not lines.exists()
