# ============================================================================
# drawing.py    shapes, cuts and PCells for the layout generators
# ============================================================================
# Runs inside KLayout's Python and under the venv's klayout module.

import klayout.db as db

from bonpole import sizes as rules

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
VIA4    = (66, 0)
METAL5  = (67, 0)
TOPVIA1 = (125, 0)
TOPMET1 = (126, 0)
TM1_PIN = (126, 2)
TM1_TEXT= (126, 25)
TOPVIA2 = (133, 0)
TOPMET2 = (134, 0)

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
SMALL_PIN  = 0.20    # pins on the narrow Metal1 of rings and resistor heads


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
        """A PCell placed on the 10 nm grid; whole numbers stay numbers, as inductor2 compares nr_r."""
        values = {key: value if isinstance(value, int) and not isinstance(value, bool) else str(value) for key, value in params.items()}
        cell = self.layout.create_cell(name, "SG13_dev", values)
        if cell is None:
            raise SystemExit(f"drawing: the SG13_dev PCell {name} is not available (KLAYOUT_PATH)")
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
