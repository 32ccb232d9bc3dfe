# ============================================================================
# test_substrate_rings.py    substrate ring check of switch devices
# ============================================================================

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "extract"))

import substrate_rings  # noqa: E402

# ----------------------------------------------------------------------------
# Layers and test geometry, database units of 1 nm
# ----------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
M1_TEXT = (8, 25)
METAL2  = (10, 0)
M2_TEXT = (10, 25)
PSD     = (14, 0)
VIA1    = (19, 0)
NWELL   = (31, 0)
NBULAY  = (32, 0)

ISLAND       = 4000    # nBuLay square
WELL_OUT     = 400     # NWell ring beyond the island
WELL_IN      = 600     # NWell ring inside the island
GAP          = 1500    # NWell outer edge to the ring's inner edge
WIDTH        = 780     # ring Activ
PSD_ENC      = 100
M1_INSET     = 70
CUT          = 160
PITCH        = 360
DEVICE_PITCH = 20000

CELL = "top"


def frame(outer, inner):
    return db.Region(db.Box(*outer)) - db.Region(db.Box(*inner))


def grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


class Sketch:
    """A test layout built shape by shape in one or more cells."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)

    def put(self, cell, layer, shape):
        cell.shapes(self.layout.layer(*layer)).insert(shape)

    def label(self, cell, layer, text, x, y):
        self.put(cell, layer, db.Text(text, db.Trans(x, y)))

    def device(self, cell=None, x=0):
        """An nBuLay island with a gate and its NWell ring; returns the NWell's outer box."""
        cell = cell or self.top
        island = (x, 0, x + ISLAND, ISLAND)
        self.put(cell, NBULAY, db.Box(*island))
        self.put(cell, NWELL, frame(grow(island, WELL_OUT), grow(island, -WELL_IN)))
        middle = x + ISLAND // 2
        self.put(cell, ACTIV, db.Box(middle - 500, 1500, middle + 500, 2500))
        self.put(cell, GATPOLY, db.Box(middle - 100, 1200, middle + 100, 2800))
        return grow(island, WELL_OUT)

    def ring(self, around, cell=None, gap=GAP, net="VSS", activ_slot=0, psd_slot=0, cuts=True):
        """A ptap ring whose inner edge lies gap outside the box given.

        A slot of the width given is cut across the right side of the Activ
        or of the pSD, and no label is placed when net is None.
        """
        cell = cell or self.top
        inner = grow(around, gap)
        outer = grow(inner, WIDTH)
        activ = frame(outer, inner)
        if activ_slot:
            middle = (inner[1] + inner[3]) // 2
            activ -= db.Region(db.Box(inner[2] - 10, middle, outer[2] + 10, middle + activ_slot))
        psd = frame(grow(outer, PSD_ENC), grow(inner, -PSD_ENC))
        if psd_slot:
            middle = (inner[1] + inner[3]) // 2
            psd -= db.Region(db.Box(inner[2] - PSD_ENC - 10, middle, outer[2] + PSD_ENC + 10, middle + psd_slot))
        self.put(cell, ACTIV, activ)
        self.put(cell, PSD, psd)
        self.put(cell, METAL1, frame(grow(outer, -M1_INSET), grow(inner, M1_INSET)))
        if cuts:
            left = outer[0] + (WIDTH - CUT) // 2
            for y in range(inner[1], inner[3] - CUT, PITCH):
                self.put(cell, CONT, db.Box(left, y, left + CUT, y + CUT))
        if net:
            self.label(cell, M1_TEXT, net, outer[0] + WIDTH // 2, (inner[1] + inner[3]) // 2)
        return outer

    def child(self, name):
        return self.layout.create_cell(name)

    def place(self, cell, trans, parent=None):
        (parent or self.top).insert(db.CellInstArray(cell.cell_index(), trans))

    def write(self, folder, name="layout.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


def run(path, cell=CELL, supply="VSS"):
    return substrate_rings.check(path, cell, supply)


def passes(path, **options):
    lines, summary = run(path, **options)
    assert lines == []
    return summary


def fails(path, match, **options):
    lines, _ = run(path, **options)
    assert lines, "the check passed"
    assert any(match in line for line in lines), lines
    return lines


def single(folder, **ring):
    sketch = Sketch()
    sketch.ring(sketch.device(), **ring)
    return sketch.write(folder)


# ----------------------------------------------------------------------------
# One device
# ----------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    assert passes(single(tmp_path)) == "1 switch device in 1 substrate ring on VSS"


def test_activ_gap_fails(tmp_path):
    fails(single(tmp_path, activ_slot=200), "no closed substrate ring")


def test_psd_gap_fails(tmp_path):
    fails(single(tmp_path, psd_slot=200), "no closed substrate ring")


def test_gap_of_one_unit_fails(tmp_path):
    fails(single(tmp_path, activ_slot=1), "no closed substrate ring")


def test_corner_joint_does_not_close(tmp_path):
    sketch = Sketch()
    inner = grow(sketch.device(), GAP)
    outer = grow(inner, WIDTH)
    bars = [
        (outer[0], outer[1], inner[2], inner[1]),
        (inner[2], inner[1], outer[2], outer[3]),
        (outer[0], inner[3], inner[2], outer[3]),
        (outer[0], inner[1], inner[0], inner[3]),
    ]
    for bar in bars:
        sketch.put(sketch.top, ACTIV, db.Box(*bar))
    sketch.put(sketch.top, PSD, frame(grow(outer, PSD_ENC), grow(inner, -PSD_ENC)))
    fails(sketch.write(tmp_path), "no closed substrate ring")


def test_no_ring_fails(tmp_path):
    sketch = Sketch()
    sketch.device()
    fails(sketch.write(tmp_path), "device 1 at (2.000, 2.000) um has no closed substrate ring")


def test_ring_on_other_net_fails(tmp_path):
    fails(single(tmp_path, net="VDD"), "substrate ring on VDD, not VSS")


def test_unlabelled_ring_fails(tmp_path):
    fails(single(tmp_path, net=None), "joined to no VSS label")


def test_uncontacted_ring_fails(tmp_path):
    fails(single(tmp_path, cuts=False), "without Cont to Metal1")


def test_supply_is_chosen(tmp_path):
    path = single(tmp_path, net="GND")
    fails(path, "on GND, not VSS")
    assert passes(path, supply="GND") == "1 switch device in 1 substrate ring on GND"


def test_label_on_metal2_over_via(tmp_path):
    sketch = Sketch()
    outer = sketch.ring(sketch.device(), net=None)
    x, y = outer[0] + WIDTH // 2, outer[3] - WIDTH // 2
    sketch.put(sketch.top, VIA1, db.Box(x - 95, y - 95, x + 95, y + 95))
    sketch.put(sketch.top, METAL2, db.Box(x - 500, y - 500, x + 500, y + 500))
    sketch.label(sketch.top, M2_TEXT, "VSS", x + 400, y)
    passes(sketch.write(tmp_path))


def test_label_on_metal2_without_via_fails(tmp_path):
    sketch = Sketch()
    outer = sketch.ring(sketch.device(), net=None)
    x, y = outer[0] + WIDTH // 2, outer[3] - WIDTH // 2
    sketch.put(sketch.top, METAL2, db.Box(x - 500, y - 500, x + 500, y + 500))
    sketch.label(sketch.top, M2_TEXT, "VSS", x + 400, y)
    fails(sketch.write(tmp_path), "joined to no VSS label")


# ----------------------------------------------------------------------------
# Ring against the isolbox
# ----------------------------------------------------------------------------

def test_ring_one_unit_outside_nwell_passes(tmp_path):
    passes(single(tmp_path, gap=1))


def test_ring_abutting_nwell_fails(tmp_path):
    fails(single(tmp_path, gap=0), "no closed substrate ring")


def test_ring_across_nwell_fails(tmp_path):
    fails(single(tmp_path, gap=-WIDTH // 2), "no closed substrate ring")


def test_ring_inside_nwell_fails(tmp_path):
    fails(single(tmp_path, gap=-(WELL_OUT + WELL_IN - 100)), "no closed substrate ring")


def test_nwell_guard_outside_ring_passes(tmp_path):
    sketch = Sketch()
    outer = sketch.ring(sketch.device())
    sketch.put(sketch.top, NWELL, frame(grow(outer, 3000), grow(outer, 2000)))
    passes(sketch.write(tmp_path))


# ----------------------------------------------------------------------------
# Several devices and rings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ringed", [0, 1])
def test_one_of_two_devices_without_ring_fails(tmp_path, ringed):
    sketch = Sketch()
    extents = [sketch.device(x=0), sketch.device(x=DEVICE_PITCH)]
    sketch.ring(extents[ringed])
    lines = fails(sketch.write(tmp_path), "no closed substrate ring")
    assert len(lines) == 1
    assert lines[0].startswith(f"device {2 - ringed} ")


def test_two_ringed_devices_pass(tmp_path):
    sketch = Sketch()
    for x in (0, DEVICE_PITCH):
        sketch.ring(sketch.device(x=x))
    assert passes(sketch.write(tmp_path)) == "2 switch devices in 2 substrate rings on VSS"


def test_one_ring_around_two_devices_fails(tmp_path):
    sketch = Sketch()
    extents = [sketch.device(x=0), sketch.device(x=DEVICE_PITCH)]
    sketch.ring((extents[0][0], extents[0][1], extents[1][2], extents[1][3]))
    lines = fails(sketch.write(tmp_path), "shares its substrate ring")
    assert len(lines) == 2


def test_own_rings_inside_a_shared_ring_pass(tmp_path):
    sketch = Sketch()
    outers = [sketch.ring(sketch.device(x=x)) for x in (0, DEVICE_PITCH)]
    sketch.ring((outers[0][0], outers[0][1], outers[1][2], outers[1][3]))
    assert passes(sketch.write(tmp_path)) == "2 switch devices in 2 substrate rings on VSS"


@pytest.mark.parametrize("inner, outer", [("VSS", "VDD"), ("VDD", "VSS")])
def test_nested_rings_one_on_supply_pass(tmp_path, inner, outer):
    sketch = Sketch()
    extent = sketch.device()
    first = sketch.ring(extent, net=inner)
    sketch.ring(first, net=outer)
    assert passes(sketch.write(tmp_path)) == "1 switch device in 1 substrate ring on VSS"


def test_nested_rings_off_supply_fail(tmp_path):
    sketch = Sketch()
    extent = sketch.device()
    first = sketch.ring(extent, net="VDD")
    sketch.ring(first, net="GND")
    lines = fails(sketch.write(tmp_path), "not VSS")
    assert len(lines) == 2


def test_gate_outside_nbulay_is_no_device(tmp_path):
    sketch = Sketch()
    sketch.put(sketch.top, ACTIV, db.Box(0, 0, 1000, 1000))
    sketch.put(sketch.top, GATPOLY, db.Box(400, -300, 600, 1300))
    sketch.ring((0, 0, 1000, 1000))
    fails(sketch.write(tmp_path), "no switch device")


def test_island_without_gate_is_no_device(tmp_path):
    sketch = Sketch()
    sketch.put(sketch.top, NBULAY, db.Box(0, 0, ISLAND, ISLAND))
    sketch.ring((0, 0, ISLAND, ISLAND))
    fails(sketch.write(tmp_path), "no switch device")


# ----------------------------------------------------------------------------
# Hierarchy
# ----------------------------------------------------------------------------

def test_ringed_child_passes(tmp_path):
    sketch = Sketch()
    child = sketch.child("switch")
    sketch.ring(sketch.device(cell=child), cell=child)
    sketch.place(child, db.Trans(db.Trans.R90, db.Vector(50000, 7000)))
    sketch.place(child, db.Trans(db.Vector(-30000, 0)))
    assert passes(sketch.write(tmp_path)) == "2 switch devices in 2 substrate rings on VSS"


def test_child_device_in_top_ring_passes(tmp_path):
    sketch = Sketch()
    child = sketch.child("switch")
    extent = sketch.device(cell=child)
    sketch.place(child, db.Trans(db.Vector(0, 0)))
    sketch.ring(extent)
    passes(sketch.write(tmp_path))


def test_child_without_ring_fails(tmp_path):
    sketch = Sketch()
    ringed, bare = sketch.child("ringed"), sketch.child("bare")
    sketch.ring(sketch.device(cell=ringed), cell=ringed)
    sketch.device(cell=bare)
    sketch.place(ringed, db.Trans(db.Vector(0, 0)))
    sketch.place(bare, db.Trans(db.Vector(DEVICE_PITCH, 0)))
    lines = fails(sketch.write(tmp_path), "device 2 ")
    assert len(lines) == 1


def test_child_cell_alone_is_checked(tmp_path):
    sketch = Sketch()
    child = sketch.child("switch")
    sketch.device(cell=child)
    sketch.place(child, db.Trans(db.Vector(0, 0)))
    path = sketch.write(tmp_path)
    fails(path, "no closed substrate ring", cell="switch")


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(substrate_rings.CheckError, match="missing"):
        run(tmp_path / "none.gds")


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(substrate_rings.CheckError, match="not a GDSII stream"):
        run(path)


def test_truncated_stream_fails(tmp_path):
    whole = single(tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(substrate_rings.CheckError, match="does not read"):
        run(path)


def test_garbage_after_header_fails(tmp_path):
    whole = single(tmp_path).read_bytes()
    path = tmp_path / "garbage.gds"
    path.write_bytes(whole[:40] + random.Random(11).randbytes(2048))
    with pytest.raises(substrate_rings.CheckError, match="does not read"):
        run(path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(substrate_rings.CheckError, match="holds no cell nocell"):
        run(single(tmp_path), cell="nocell")


def test_empty_cell_fails(tmp_path):
    fails(Sketch().write(tmp_path), "no switch device")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_passes(tmp_path, capsys):
    assert substrate_rings.main(["--gds", str(single(tmp_path)), "--cell", CELL]) == 0
    assert capsys.readouterr().out == "substrate_rings top: PASS 1 switch device in 1 substrate ring on VSS\n"


def test_command_fails_per_finding(tmp_path, capsys):
    sketch = Sketch()
    sketch.device(x=0)
    sketch.device(x=DEVICE_PITCH)
    assert substrate_rings.main(["--gds", str(sketch.write(tmp_path)), "--cell", CELL]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert all(line.startswith("substrate_rings top: FAIL device ") for line in lines)


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert substrate_rings.main(["--gds", str(tmp_path / "none.gds"), "--cell", CELL]) == 1
    assert capsys.readouterr().out.startswith("substrate_rings top: FAIL ")


# ----------------------------------------------------------------------------
# Drawn cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["switch_fet_w20", "switch_fet_w60"])
def test_drawn_cell_passes(cell):
    gds = ROOT / "build/gds" / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; run make first")
    done = subprocess.run([sys.executable, str(ROOT / "extract/substrate_rings.py"), "--gds", str(gds), "--cell", cell],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout == f"substrate_rings {cell}: PASS 1 switch device in 1 substrate ring on VSS\n"
