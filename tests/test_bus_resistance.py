# ============================================================================
# test_bus_resistance.py    extracted wiring against a hand calculation
# ============================================================================

import json
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from bonpole import ngspice, wiring

ROOT      = Path(__file__).resolve().parents[1]
CELL      = "switch_fet_w60"
GDS       = ROOT / "build/gds" / f"{CELL}.gds"
SCHEMATIC = ROOT / "build/netlist" / f"{CELL}.spice"
EXTRACTED = ROOT / "build/extract" / f"{CELL}.spice"
KPEX_PY   = ROOT / "build/kpex/bin/python"
LIMITS    = ROOT / "signoff/tr_switch.limits.toml"
AGREEMENT = 0.20

ACTIV, GATPOLY, CONT, METAL1, METAL2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0)
VIA1, VIA2, VIA3, M4_PIN, M4_TEXT = (19, 0), (29, 0), (49, 0), (50, 2), (50, 25)


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make first")
    return path


# ----------------------------------------------------------------------------
# Values that the extraction uses
# ----------------------------------------------------------------------------

def technology():
    """Sheet resistances in ohm/sq, via and contact resistances in ohm per cut."""
    done = subprocess.run([built(KPEX_PY), "-c", "import sysconfig; print(sysconfig.get_paths()['purelib'])"],
                          capture_output=True, text=True, check=True)
    named = tomllib.loads((ROOT / "extract/kpex.toml").read_text())["technology"]
    table = json.loads((Path(done.stdout.strip()) / named).read_text())["process_parasitics"]["resistance"]
    sheets = {entry["layer_name"]: entry["resistance"] / 1e3 for entry in table["layers"]}
    vias = {entry["via_name"]: entry["resistance"] / 1e3 for entry in table["vias"]}
    contact = next(entry["resistance"] for entry in table["contacts"] if entry["contact_name"] == "cont_nsd_con") / 1e3
    return sheets, vias, contact


# ----------------------------------------------------------------------------
# Drawn geometry
# ----------------------------------------------------------------------------

class Drawn:

    def __init__(self, path):
        layout = db.Layout()
        layout.read(str(path))
        self.top = layout.top_cell()
        self.layout = layout
        self.dbu = layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            pytest.fail(f"{GDS} has no layer {layer}")
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def boxes(self, layer):
        return [polygon.bbox().to_dtype(self.dbu) for polygon in self.region(layer).each()]

    def count(self, layer, box):
        inside = self.region(layer) & db.Region(box.to_itype(self.dbu))
        return inside.count()


def geometry():
    drawn = Drawn(built(GDS))
    gates = drawn.region(GATPOLY)
    diffusion = next(box for polygon in drawn.region(ACTIV).each()
                     if not (db.Region(polygon) & gates).is_empty()
                     for box in [polygon.bbox().to_dtype(drawn.dbu)])
    fingers = (drawn.region(GATPOLY) & db.Region(diffusion.to_itype(drawn.dbu))).count()
    contacts = drawn.count(CONT, diffusion)

    # Buses: the Metal2 plates that span the diffusion below and above it
    plates = [box for box in drawn.boxes(METAL2) if box.width() >= diffusion.width() - 1e-6]
    source = max((box for box in plates if box.top <= diffusion.bottom), key=lambda box: box.top)
    drain = min((box for box in plates if box.bottom >= diffusion.top), key=lambda box: box.bottom)
    if abs(source.width() - diffusion.width()) > 1e-6 or abs(drain.width() - diffusion.width()) > 1e-6:
        pytest.fail("the Metal2 buses do not end at the diffusion's edges")

    # Metal3 and Metal4 run on to each port
    upper = drawn.boxes(METAL3)
    reach = {name: next(box for box in upper if box.contains(bus.center())) for name, bus in (("S", source), ("D", drain))}
    labels = {}
    index = drawn.layout.find_layer(*M4_TEXT)
    for shape in drawn.top.shapes(index).each():
        labels[shape.text_string] = shape.text_dpos
    pins = drawn.boxes(M4_PIN)
    for name in ("S", "D"):
        if name not in labels or not any(pin.contains(labels[name]) for pin in pins):
            pytest.fail(f"port {name} has no label in a Metal4 pin box")

    return {
        "fingers":   fingers,
        "finger":    diffusion.height(),
        "length":    diffusion.width(),
        "contacts":  contacts / (fingers + 1),
        "strip":     0.16,
        "source":    source,
        "drain":     drain,
        "reach":     {"S": abs(labels["S"].x - source.left), "D": abs(labels["D"].x - drain.right)},
        "vias":      {name: (drawn.count(VIA1, bus), drawn.count(VIA2, bus), drawn.count(VIA3, reach[name]))
                      for name, bus in (("S", source), ("D", drain))},
        "extension": {"S": diffusion.bottom - source.top, "D": drain.bottom - diffusion.top},
        "diffusion": diffusion,
    }


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

def share(fingers, side):
    """Sum of squared current shares of one side's strips: ends serve one finger, the rest two."""
    strips = range(0 if side == "S" else 1, fingers + 1, 2)
    return sum((1 if strip in (0, fingers) else 2) ** 2 for strip in strips) / fingers ** 2


def hand_ohms(drawn, sheets, vias, contact):
    """Port to port wiring of the on device, with the channel current spread evenly over the fingers.

    Per side: the contacts of each strip, its Metal1 from the middle third of
    the finger to the bus, the three via arrays in series, the bus as four
    sheets in parallel fed evenly along its length (one third of its end to end
    resistance), and Metal3 with Metal4 from the bus end to the port label.
    """
    parallel = 1 / sum(1 / sheets[name] for name in ("Metal1", "Metal2", "Metal3", "Metal4"))
    upper = 1 / (1 / sheets["Metal3"] + 1 / sheets["Metal4"])
    total, parts = 0.0, {}
    for side in ("S", "D"):
        bus = drawn["source" if side == "S" else "drain"]
        weight = share(drawn["fingers"], side)
        contacts = contact / drawn["contacts"] * weight
        strips = sheets["Metal1"] * (drawn["finger"] / 3 + drawn["extension"][side]) / drawn["strip"] * weight
        arrays = sum(vias[name] / count for name, count in zip(("Via1", "Via2", "Via3"), drawn["vias"][side]))
        lateral = parallel * bus.width() / bus.height() / 3 + upper * drawn["reach"][side] / bus.height()
        parts[side] = (contacts, strips, arrays, lateral)
        total += contacts + strips + arrays + lateral
    return total, parts


def test_share_of_end_strips():
    assert share(2, "S") == pytest.approx(2 / 4)
    assert share(2, "D") == pytest.approx(4 / 4)
    assert share(30, "S") == pytest.approx(58 / 900)
    assert share(30, "D") == pytest.approx(60 / 900)


# ----------------------------------------------------------------------------
# Against the extraction
# ----------------------------------------------------------------------------

def test_drawn_geometry_as_planned():
    drawn = geometry()
    assert drawn["fingers"] == 30
    assert drawn["finger"] == pytest.approx(2.0)
    assert drawn["contacts"] == pytest.approx(6)
    assert drawn["source"].height() == pytest.approx(3.0)
    assert all(min(counts) > 100 for counts in drawn["vias"].values())


def test_extracted_wiring_matches_hand_calculation(tmp_path):
    sheets, vias, contact = technology()
    hand, parts = hand_ohms(geometry(), sheets, vias, contact)

    corners, _ = ngspice.read_limits(LIMITS)
    typical = next(corner for corner in corners if corner.name == "tt")
    ohms = {}
    for kind, path in (("schematic", SCHEMATIC), ("extracted", EXTRACTED)):
        netlist = wiring.read_netlist(built(path), CELL)
        ohms[kind] = wiring.measure(netlist, typical, 27, "resistance", tmp_path / kind)
    extracted = ohms["extracted"] - ohms["schematic"]

    detail = {side: [round(value, 4) for value in values] for side, values in parts.items()}
    assert abs(hand - extracted) <= AGREEMENT * extracted, f"hand {hand:.4f} ohm {detail}, extracted {extracted:.4f} ohm"
