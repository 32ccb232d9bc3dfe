# ============================================================================
# test_resonator_layout.py    resonator cell generator and its leads file
# ============================================================================

import os
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests/cases/resonator_layout"
GENERATOR = ROOT / "designs/tr_switch/resonator_layout.py"
TUNING    = ROOT / "designs/tr_switch/tuning.toml"
CELL      = "resonator_w60"
BUILT     = ROOT / "build/gds" / f"{CELL}.gds"

TM1, TM1_PIN, TM1_TEXT = (126, 0), (126, 2), (126, 25)
M1_PIN, M1_TEXT        = (8, 2), (8, 25)
TM2, TM2_PIN           = (134, 0), (134, 2)
IND_MARK, IND_TEXT     = (27, 0), (27, 25)
MIM                    = (36, 0)


def generate(folder, tuning=TUNING, cell=CELL):
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout",
                       KLAYOUT_PYTHONPATH=str(ROOT))
    gds, leads = folder / f"{cell}.gds", folder / f"{cell}.leads.toml"
    done = subprocess.run(["klayout", "-zz", "-r", str(GENERATOR), "-rd", f"tuning={tuning}", "-rd", f"cell={cell}",
                           "-rd", f"gds={gds}", "-rd", f"leads={leads}"],
                          capture_output=True, text=True, env=environment, timeout=300)
    return done, gds, leads


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    done, gds, leads = generate(tmp_path_factory.mktemp("resonator"))
    assert done.returncode == 0, done.stdout + done.stderr
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(CELL), gds, leads


def own(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*layer)))


def texts(layout, cell, layer):
    return [shape for shape in cell.shapes(layout.layer(*layer)).each() if shape.is_text()]


def instances(cell, name):
    """Instances of one SG13_dev PCell; a GDS read outside KLayout's kit setup marks them defunct."""
    return [instance for instance in cell.each_inst()
            if instance.cell.qname().removeprefix("<defunct>").startswith(f"SG13_dev.{name}(")]


def inductor(cell):
    found = instances(cell, "inductor2")
    assert len(found) == 1
    return found[0].cell, found[0].cplx_trans


def inductor_pins(layout, cell):
    """The inductor PCell's pin boxes that hold its LA and LB labels, in the cell's frame."""
    child, placement = inductor(cell)
    labels = texts(layout, child, IND_TEXT)
    pins = db.Region()
    names = []
    for layer in (TM1_PIN, TM2_PIN):
        for box in own(layout, child, layer).each():
            inside = [text.text_string for text in labels if box.bbox().contains(text.text_pos)]
            if len(inside) == 1:
                names += inside
                pins.insert(box.transformed(placement))
    assert sorted(names) == ["LA", "LB"]
    return pins


# ----------------------------------------------------------------------------
# Drawn cell
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, text_layer, pin_layer", [
    ("P",   TM1_TEXT, TM1_PIN),
    ("N",   TM1_TEXT, TM1_PIN),
    ("VSS", M1_TEXT,  M1_PIN),
])
def test_label_in_pin_box(drawn, name, text_layer, pin_layer):
    layout, cell, _, _ = drawn
    labels = [text for text in texts(layout, cell, text_layer) if text.text_string == name]
    assert len(labels) == 1
    boxes = [box for box in own(layout, cell, pin_layer).each() if box.bbox().contains(labels[0].text_pos)]
    assert len(boxes) == 1


def test_ports_on_separate_pins(drawn):
    layout, cell, _, _ = drawn
    positions = {text.text_string: text.text_pos for text in texts(layout, cell, TM1_TEXT)}
    pins = own(layout, cell, TM1_PIN)
    holding = [[name for name, point in positions.items() if box.bbox().contains(point)] for box in pins.each()]
    assert sorted(holding) == [["N"], ["P"]]


def test_one_inductor_and_one_cap(drawn):
    layout, cell, _, _ = drawn
    assert [instance.size() for instance in instances(cell, "inductor2")] == [1]
    assert [instance.size() for instance in instances(cell, "cmim")] == [1]
    assert len(list(cell.each_inst())) == 2


def test_own_top_metal_stays_out_of_marker(drawn):
    """Only the leads' overlap of the inductor's pins may lie inside its marker."""
    layout, cell, _, _ = drawn
    child, placement = inductor(cell)
    marker = own(layout, child, IND_MARK).transformed(placement)
    assert not marker.is_empty()
    pins = inductor_pins(layout, cell)
    inside = own(layout, cell, TM1) & marker
    assert inside.area() <= (pins & marker).area()
    assert (inside - pins).is_empty()


def test_cap_outside_marker(drawn):
    layout, cell, _, _ = drawn
    child, placement = inductor(cell)
    marker = own(layout, child, IND_MARK).transformed(placement)
    mim = db.Region(cell.begin_shapes_rec(layout.layer(*MIM)))
    assert not mim.is_empty()
    assert (mim & marker).is_empty()


def test_build_is_repeatable(drawn):
    layout, cell, _, _ = drawn
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; run make first")
    built = db.Layout()
    built.read(str(BUILT))
    other = built.cell(CELL)
    assert other is not None
    layers = {(info.layer, info.datatype) for each in (layout, built) for info in map(each.get_info, each.layer_indexes())}
    for layer in sorted(layers):
        mine = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        theirs = db.Region(other.begin_shapes_rec(built.layer(*layer)))
        assert (mine ^ theirs).is_empty(), f"layer {layer[0]}/{layer[1]} differs"

        def labels(each, top):
            return sorted((text.string, text.x, text.y) for text in db.Texts(top.begin_shapes_rec(each.layer(*layer))).each())

        assert labels(layout, cell) == labels(built, other), f"labels on {layer[0]}/{layer[1]} differ"


# ----------------------------------------------------------------------------
# Leads file
# ----------------------------------------------------------------------------

def test_three_leads(drawn):
    _, _, _, leads = drawn
    table = tomllib.loads(leads.read_text())
    assert [lead["name"] for lead in table["lead"]] == ["coil", "cap", "ports"]
    assert all(lead["length_um"] > 0 for lead in table["lead"])


def test_coil_lead_reaches_spiral(drawn):
    layout, cell, _, leads = drawn
    pins = inductor_pins(layout, cell)
    centres = [box.bbox().center().y for box in pins.each()]
    pin_y = sum(centres) / len(centres) * layout.dbu
    child, placement = inductor(cell)
    spiral_bottom = own(layout, child, TM2).transformed(placement).bbox().bottom * layout.dbu
    coil = tomllib.loads(leads.read_text())["lead"][0]
    assert coil["name"] == "coil"
    assert coil["length_um"] == pytest.approx(spiral_bottom - pin_y, abs=0.001)


# ----------------------------------------------------------------------------
# Tuning files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("no_cell.toml",      "holds 0 resonators named resonator_w60, not one"),
    ("d_past_least.toml", "inductor2 d = 34.09 um is below the PCell's least 34.095 um"),
    ("garbled.toml",      "garbled.toml: not a TOML file"),
    ("absent.toml",       "absent.toml: cannot read"),
])
def test_generator_refuses_tuning(tmp_path, name, message):
    done, gds, _ = generate(tmp_path, CASES / name)
    assert done.returncode != 0
    assert any(line.startswith("resonator_layout: ") and message in line for line in done.stderr.splitlines()), done.stderr
    assert not gds.exists()


def test_generator_draws_least_diameter(tmp_path, drawn):
    """The spiral's outer width follows d, so the PCell drew d = 34.1 um as given when it is 1.9 um narrower."""
    done, gds, _ = generate(tmp_path, CASES / "d_at_least.toml")
    assert done.returncode == 0, done.stdout + done.stderr
    layout = db.Layout()
    layout.read(str(gds))
    small, _ = inductor(layout.cell(CELL))
    large, _ = inductor(drawn[1])
    width = own(layout, small, TM2).bbox().width() * layout.dbu
    assert own(drawn[0], large, TM2).bbox().width() * layout.dbu - width == pytest.approx(1.9, abs=0.001)
