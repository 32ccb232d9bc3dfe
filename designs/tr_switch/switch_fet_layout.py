# ============================================================================
# switch_fet_layout.py    isolated switch device cell generator
# ============================================================================
# klayout -zz -r switch_fet_layout.py -rd sizes=FILE.toml -rd gds=FILE.gds

import sys

import klayout.db as db

from bonpole import sizes as rules
from bonpole.sizes import SizeError, read_switch_fet

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
M1_PIN  = (8, 2)
M1_TEXT = (8, 25)
METAL2  = (10, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
VIA3    = (49, 0)
METAL4  = (50, 0)
M4_PIN  = (50, 2)
M4_TEXT = (50, 25)

BUS_METALS = (METAL1, METAL2, METAL3, METAL4)

# ----------------------------------------------------------------------------
# Rules and distances, um
# ----------------------------------------------------------------------------

CONT_SIZE  = 0.16
CONT_SPACE = 0.20
VIA_SIZE   = 0.19
VIA_SPACE  = 0.29    # rows of arrays over three by three; columns take VIA_GAP
VIA_GAP    = 0.22
VIA_ENC    = 0.05
WIRE_WIDTH = 0.40
PIN_DEPTH  = 0.50    # D and S pins, along the bus
SMALL_PIN  = 0.20    # pins on the narrow Metal1 of rings and resistor heads
RING_GAP   = 1.50    # isolbox outer edge to the substrate ring
RES_GAP    = 2.00    # isolbox outer edge to the resistor heads
PORT_REACH = 2.00    # Metal3 and Metal4 of each bus run this far past the diffusion
GATE_PAD   = (0.25, 0.85)    # poly pad of the gate strap, from the diffusion's right edge


def snap(value, step=0.005):
    return round(round(value / step) * step, 3)


class Drawing:

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.regions = {}

    def add(self, layer, shape):
        self.regions.setdefault(layer, db.Region()).insert(shape.to_itype(self.layout.dbu))

    def box(self, layer, x1, y1, x2, y2):
        self.add(layer, db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def wire(self, layer, points, width=WIRE_WIDTH):
        path = db.DPath([db.DPoint(snap(x), snap(y)) for x, y in points], width, width / 2, width / 2)
        self.add(layer, path.polygon())

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(text, snap(x), snap(y)))

    def pcell(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise SystemExit(f"switch_fet_layout: the SG13_dev PCell {name} is not available (KLAYOUT_PATH)")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x, 0.01), snap(y, 0.01))))
        return cell, db.DVector(snap(x, 0.01), snap(y, 0.01))

    def shapes(self, cell, layer, offset=db.DVector()):
        index = self.layout.layer(*layer)
        return sorted((shape.dbox.moved(offset) for shape in cell.shapes(index).each()), key=lambda box: (box.left, box.bottom))

    def cuts(self, layer, size, space, x1, y1, x2, y2, row_space=None):
        """As many cuts as fit, centred in the box; rows may take a space of their own."""
        pitch, row_pitch = size + space, size + (space if row_space is None else row_space)
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y2 - y1 - size) / row_pitch + 1e-9) + 1)
        left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y1 + y2 - (rows - 1) * row_pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = snap(left + column * pitch), snap(bottom + row * row_pitch)
                self.box(layer, x, y, x + size, y + size)

    def contacts(self, x1, y1, x2, y2):
        self.cuts(CONT, CONT_SIZE, CONT_SPACE, x1, y1, x2, y2)

    def via(self, x, y):
        """One Via1 with Metal1 and Metal2 landings."""
        half = VIA_SIZE / 2 + VIA_ENC
        self.box(METAL1, x - half, y - half, x + half, y + half)
        self.box(METAL2, x - half, y - half, x + half, y + half)
        self.box(VIA1, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)

    def via_array(self, layer, x1, y1, x2, y2):
        """Vias of one cut layer filling a metal overlap, enclosed by VIA_ENC."""
        enc = VIA_ENC
        self.cuts(layer, VIA_SIZE, VIA_GAP, x1 + enc, y1 + enc, x2 - enc, y2 - enc, row_space=VIA_SPACE)

    def stack(self, bus, reach):
        """A bus on Metal1 to Metal4 with via arrays, Metal3 and Metal4 running on to the port."""
        whole = (min(bus[0], reach[0]), bus[1], max(bus[2], reach[2]), bus[3])
        for metal in BUS_METALS:
            self.box(metal, *(whole if metal in (METAL3, METAL4) else bus))
        self.via_array(VIA1, *bus)
        self.via_array(VIA2, *bus)
        self.via_array(VIA3, *whole)

    def port(self, pin, text, name, x1, y1, x2, y2):
        """A label in the middle of a pin box, where the extraction puts the port."""
        self.box(pin, x1, y1, x2, y2)
        self.label(text, name, (x1 + x2) / 2, (y1 + y2) / 2)

    def small_port(self, pin, text, name, x, y):
        half = SMALL_PIN / 2
        self.port(pin, text, name, x - half, y - half, x + half, y + half)

    def frame(self, layer, outer, inner):
        dbu = self.layout.dbu
        shape = db.Region(db.DBox(*outer).to_itype(dbu)) - db.Region(db.DBox(*inner).to_itype(dbu))
        self.regions.setdefault(layer, db.Region()).insert(shape)

    def ring(self, x1, y1, x2, y2):
        """A closed p+ substrate ring whose inner edge is the box given."""
        w = rules.TAP_WIDTH_UM
        self.frame(ACTIV, (x1 - w, y1 - w, x2 + w, y2 + w), (x1, y1, x2, y2))
        self.frame(METAL1, (x1 - w + 0.07, y1 - w + 0.07, x2 + w - 0.07, y2 + w - 0.07), (x1 - 0.07, y1 - 0.07, x2 + 0.07, y2 + 0.07))
        enc = rules.PSD_ENC_UM
        self.frame(PSD, (x1 - w - enc, y1 - w - enc, x2 + w + enc, y2 + w + enc), (x1 + enc, y1 + enc, x2 - enc, y2 - enc))
        inset = 0.15
        self.contacts(x1 - w + inset, y1 - w + inset, x2 + w - inset, y1 - inset)
        self.contacts(x1 - w + inset, y2 + inset, x2 + w - inset, y2 + w - inset)
        self.contacts(x1 - w + inset, y1 + inset, x1 - inset, y2 - inset)
        self.contacts(x2 + inset, y1 + inset, x2 + w - inset, y2 - inset)

    def write(self, path):
        for layer, region in self.regions.items():
            self.top.shapes(self.layout.layer(*layer)).insert(region.merged())
        self.layout.write(path)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw(size):
    drawing = Drawing(size.cell)
    finger = size.finger_um
    iso_l, iso_w = rules.isolbox_um(size)

    # Transistor at the origin
    fet, _ = drawing.pcell("nmos", 0, 0, model="sg13_lv_nmos", w=f"{size.width_um:g}u", l=f"{rules.GATE_LENGTH_UM:g}u", ng=size.fingers)
    activ = max(drawing.shapes(fet, ACTIV), key=lambda box: box.area())
    gates = [box for box in drawing.shapes(fet, GATPOLY) if box.height() > finger]
    strips = drawing.shapes(fet, METAL1)
    if len(gates) != size.fingers or len(strips) != size.fingers + 1:
        raise SystemExit(f"switch_fet_layout: the nmos PCell drew {len(gates)} gates and {len(strips)} strips")
    if abs(activ.width() - rules.diffusion_um(size)) > 1e-6 or abs(activ.height() - finger) > 1e-6:
        raise SystemExit(f"switch_fet_layout: the nmos PCell's diffusion {activ} differs from the floorplan")

    # Gate strap below the channel, poly only so that the source strips cross it
    strap_bottom, strap_top = -rules.STRAP_LOW_UM, gates[0].bottom
    pad_left, pad_right = activ.right + GATE_PAD[0], activ.right + GATE_PAD[1]
    drawing.box(GATPOLY, gates[0].left, strap_bottom, pad_right, strap_top)
    drawing.box(METAL1, pad_left, strap_bottom + 0.02, pad_right, strap_top - 0.02)
    drawing.contacts(pad_left + 0.07, strap_bottom + 0.07, pad_right - 0.07, strap_top - 0.07)

    # Source bus below the strap, drain bus above the diffusion, Metal1 to Metal4
    bus = rules.BUS_WIDTH_UM
    source_bus = (activ.left, strap_bottom - bus, activ.right, strap_bottom)
    drain_bus = (activ.left, finger + rules.BUS_GAP_UM, activ.right, finger + rules.BUS_GAP_UM + bus)
    source_reach = (activ.left - PORT_REACH, source_bus[1], activ.left, source_bus[3])
    drain_reach = (activ.right, drain_bus[1], activ.right + PORT_REACH, drain_bus[3])
    drawing.stack(source_bus, source_reach)
    drawing.stack(drain_bus, drain_reach)

    # Each Metal1 strip runs straight into its bus, sources down across the strap
    for number, strip in enumerate(strips):
        if number % 2 == 0:
            drawing.box(METAL1, strip.left, source_bus[3], strip.right, strip.bottom)
        else:
            drawing.box(METAL1, strip.left, strip.top, strip.right, drain_bus[1])

    # Body tap in the isolated well
    tap_right = activ.left - rules.TAP_GAP_UM
    tap_left = tap_right - rules.TAP_WIDTH_UM
    tap_bottom, tap_top = strap_bottom, finger
    drawing.box(ACTIV, tap_left, tap_bottom, tap_right, tap_top)
    enc = rules.PSD_ENC_UM
    drawing.box(PSD, tap_left - enc, tap_bottom - enc, tap_right + enc, tap_top + enc)
    drawing.box(METAL1, tap_left + 0.07, tap_bottom + 0.07, tap_right - 0.07, tap_top - 0.07)
    drawing.contacts(tap_left + 0.15, tap_bottom + 0.15, tap_right - 0.15, tap_top - 0.15)

    # Isolation box
    inner_left = tap_left - enc - rules.ISO_MARGIN_UM
    inner_bottom = source_bus[1] - rules.BUS_MARGIN_UM
    drawing.pcell("isolbox", inner_left, inner_bottom, l=f"{iso_l:g}u", w=f"{iso_w:g}u", cont_ring="O")
    well = rules.WELL_WIDTH_UM
    outer = (inner_left - well, inner_bottom - well, inner_left - well + iso_l, inner_bottom - well + iso_w)

    # Gate and body resistors, each straight below its via
    body_x = snap((tap_left + tap_right) / 2, 0.01)
    gate_x = snap((pad_left + pad_right) / 2, 0.01)
    heads = {}
    for name, x, value in (("body", body_x, size.body), ("gate", gate_x, size.gate)):
        y = snap(outer[1] - RES_GAP - value.length_um - 0.5, 0.01)
        cell, offset = drawing.pcell("rhigh", x - 0.25, y, w=f"{value.width_um:g}u", l=f"{value.length_um:g}u", b=0)
        heads[name] = sorted(drawing.shapes(cell, METAL1, offset), key=lambda box: box.bottom)

    # Gate: strap to the resistor's upper head; the lower head is G
    lower, upper = heads["gate"]
    strap_y = (strap_bottom + strap_top) / 2
    drawing.via(gate_x, strap_y)
    drawing.via(gate_x, upper.center().y)
    drawing.wire(METAL2, [(gate_x, strap_y), (gate_x, upper.center().y)])

    # Body: tap to the resistor's upper head; the lower head goes to the ring
    body_lower, body_upper = heads["body"]
    tap_y = tap_bottom + 0.3
    drawing.via(body_x, tap_y)
    drawing.via(body_x, body_upper.center().y)
    drawing.wire(METAL2, [(body_x, tap_y), (body_x, body_upper.center().y)])
    drawing.label(M1_TEXT, "body", body_x, (tap_bottom + tap_top) / 2)

    # Substrate ring around everything
    lowest = min(box.bottom for pair in heads.values() for box in pair) - 0.6
    ring = (outer[0] - RING_GAP, lowest - RING_GAP, outer[2] + RING_GAP, outer[3] + RING_GAP)
    drawing.ring(*ring)
    drawing.box(METAL1, body_lower.left, ring[1] - 0.2, body_lower.right, body_lower.top)

    # Ports, each a label in a pin box; D and S take the whole end of their bus
    drawing.port(M4_PIN, M4_TEXT, "S", source_reach[0], source_reach[1], source_reach[0] + PIN_DEPTH, source_reach[3])
    drawing.port(M4_PIN, M4_TEXT, "D", drain_reach[2] - PIN_DEPTH, drain_reach[1], drain_reach[2], drain_reach[3])
    drawing.small_port(M1_PIN, M1_TEXT, "G", lower.center().x, lower.center().y)
    drawing.small_port(M1_PIN, M1_TEXT, "VDD", outer[0] + well / 2, (outer[1] + outer[3]) / 2)
    drawing.small_port(M1_PIN, M1_TEXT, "VSS", ring[0] - rules.TAP_WIDTH_UM / 2, (ring[1] + ring[3]) / 2)
    return drawing


def main(size_file, gds_file):
    try:
        size = read_switch_fet(size_file)
    except SizeError as error:
        print(f"switch_fet_layout: {error}", file=sys.stderr)
        raise SystemExit(1)
    draw(size).write(gds_file)


main(globals().get("sizes", ""), globals().get("gds", ""))
