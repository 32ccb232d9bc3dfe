# ============================================================================
# tr_switch_layout.py    whole T/R switch from sizing.toml
# ============================================================================
# klayout -zz -r tr_switch_layout.py -rd sizing=FILE.toml -rd gds=FILE.gds -rd lines=FILE.toml

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import resonator_layout    # noqa: E402
import switch_fet_layout   # noqa: E402
from bonpole import annotate, inductor, sizes, tomlfile, tuning    # noqa: E402
from bonpole.drawing import (ACTIV, CONT, GATPOLY, M1_PIN, M1_TEXT, METAL1, METAL2, METAL3, METAL4, METAL5, PSD,    # noqa: E402
                             TM1_PIN, TM1_TEXT, TOPMET1, TOPMET2, TOPVIA1, TOPVIA2, VIA1, VIA2, VIA3, VIA4,
                             Drawing, snap)

NWELL    = (31, 0)
NSD      = (7, 0)
TM2_PIN  = (134, 2)
TM2_TEXT = (134, 25)

# ----------------------------------------------------------------------------
# Floorplan, um
# ----------------------------------------------------------------------------

RING_WIDTH   = 10.0    # ground ring, Metal1 to TopMetal1
RING_PATCH   = 3.0     # via patches of the ring, one every RING_PITCH
RING_PITCH   = 100.0
CORE_GAP     = 4.0     # ring to the cells
CHANNEL      = 13.0    # control tracks between the ring and the device row
TRACK_WIDTH  = 0.5
TRACK_PITCH  = 2.0
# Each isolbox ring is the deep well's return at 39 GHz, so VDD reaches it
# wide: Metal2, Metal4 and Metal5 tracks of VDD_WIDTH, a Via1 column along
# the ring, and a Metal2 strap and Metal3 drop of twice FEED_WIDTH with via
# arrays at both ends
VDD_WIDTH    = 5.0
FEED_WIDTH   = 1.5
RING_COLUMN  = 8.0     # length of the Via1 column on the ring's Metal1
TRACK_GAP_M4 = 1.0     # the Metal4 VDD track to the TXEN pad's stack
CELL_GAP     = 3.0     # between the inductor markers
DEVICE_GAP   = 6.0     # shunt drain end to the resonator's P lead
LINE_WIDTH   = 10.0    # RF lines on TopMetal2
LINE_BELOW   = 3.0     # line's top edge under the inductor pins
JUNCTION     = 10.0    # TopMetal2 pad where the series devices meet
SERIES_GAP   = 4.0
LANDING      = 5.0     # stack from a device's Metal4 pin up to TopMetal2
STRAP_WIDTH  = 28.0    # widest piece of a shunt ground strap, under the slit rule
STRAP_SLIT   = 2.0
N_STRAP      = 8.0     # resonator N straps to the ring, TopMetal1
PAD          = 10.0    # port pads at the edge, TopMetal2
CONTROL_UP   = 60.0    # inverters above the series devices
TOP_GAP      = 4.0

# ----------------------------------------------------------------------------
# Cut rules, um
# ----------------------------------------------------------------------------

VIA_SIZE, VIA_SPACE, VIA_ENC = 0.19, 0.22, 0.05
VIA_ROW_SPACE = 0.29    # arrays over three by three
TV1_SIZE, TV1_SPACE, TV1_ENC_LOW, TV1_ENC_TM = 0.42, 0.42, 0.10, 0.42
TV2_SIZE, TV2_SPACE, TV2_ENC = 0.90, 1.06, 0.50

LOWER = (METAL1, METAL2, METAL3, METAL4, METAL5)
CUTS = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4}
ABOVE = {METAL1: METAL2, METAL2: METAL3, METAL3: METAL4, METAL4: METAL5}

ROLES  = ("tx_series", "tx_shunt", "rx_series", "rx_shunt1", "rx_shunt2")
SHUNTS = {"tx_shunt": "XQT", "rx_shunt1": "XQR1", "rx_shunt2": "XQR2"}
INSTANCE = {"tx_series": "XTS", "tx_shunt": "XTH", "rx_series": "XRS", "rx_shunt1": "XRH1", "rx_shunt2": "XRH2"}


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Stacks
# ----------------------------------------------------------------------------

class Top(Drawing):

    def cuts_in(self, cut, size, space, enclosure, box):
        """Cuts filling a box; arrays of Via1 to Via4 take the wider space between rows."""
        x1, y1, x2, y2 = box
        if x2 - x1 < size + 2 * enclosure or y2 - y1 < size + 2 * enclosure:
            raise LayoutError(f"tr_switch_layout: {box} is too small for a {cut} cut")
        rows = VIA_ROW_SPACE if cut in CUTS.values() else space
        self.cuts(cut, size, space, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure, row_space=rows)

    def stack(self, box, low=METAL1, high=TOPMET2, cuts=True):
        """Metal from low to high over one box, with every cut layer between filled."""
        metals = [*LOWER, TOPMET1, TOPMET2]
        layers = metals[metals.index(low):metals.index(high) + 1]
        for metal in layers:
            self.box(metal, *box)
        if not cuts:
            return
        for lower, upper in zip(layers, layers[1:]):
            if lower in CUTS:
                self.cuts_in(CUTS[lower], VIA_SIZE, VIA_SPACE, VIA_ENC, box)
            elif lower == METAL5:
                self.cuts_in(TOPVIA1, TV1_SIZE, TV1_SPACE, TV1_ENC_TM, box)
            else:
                self.cuts_in(TOPVIA2, TV2_SIZE, TV2_SPACE, TV2_ENC, box)

    def place(self, drawing, x, y, transform=db.DTrans.R0):
        """Copy a generated cell into this layout and place one instance of it."""
        for layer, region in drawing.regions.items():
            drawing.top.shapes(drawing.layout.layer(*layer)).insert(region.merged())
        drawing.regions = {}
        cell = self.layout.create_cell(drawing.top.name)
        cell.copy_tree(drawing.top)
        trans = db.DTrans(transform, db.DVector(snap(x), snap(y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def pcell_at(self, name, trans, **params):
        values = {key: value if isinstance(value, int) else str(value) for key, value in params.items()}
        cell = self.layout.create_cell(name, "SG13_dev", values)
        if cell is None:
            raise LayoutError(f"tr_switch_layout: the SG13_dev PCell {name} is not available (KLAYOUT_PATH)")
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell


def texts(drawing, cell=None):
    """{text: position} of every label of a generated cell."""
    cell = cell or drawing.top
    found = {}
    for index in drawing.layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = db.DPoint(shape.text_dpos.x, shape.text_dpos.y)
    return found


def layer_boxes(drawing, layer, cell=None):
    cell = cell or drawing.top
    region = drawing.regions.get(layer, db.Region()) + db.Region(cell.begin_shapes_rec(drawing.layout.layer(*layer)))
    return [polygon.bbox().to_dtype(drawing.layout.dbu) for polygon in region.merged().each()]


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def read_sizing(path):
    try:
        table = tomlfile.read(path, LayoutError)
        devices = {role: annotate.sizing_device(path, f"switch_fet_{role}") for role in ROLES}
        tanks = {role: tuning.read(path, f"resonator_{role}") for role in SHUNTS}
        link = tuning._spiral(table.get("link", {}), path)
        bleed = table["assumption"]["bleed_ohm"]
    except (annotate.AnnotateError, tuning.TuningError, sizes.SizeError, KeyError, TypeError) as error:
        raise LayoutError(f"tr_switch_layout: {path}: {error}") from None
    return devices, tanks, link, bleed


# ----------------------------------------------------------------------------
# Lines file
# ----------------------------------------------------------------------------

def bar(name, kind, metal, length, width, terminals, thickness=None):
    thickness = inductor.METAL_THICKNESS_UM.get(metal, 0.49) if thickness is None else thickness
    henry = inductor.bar_inductance_h(length, width, thickness)
    return {"name": name, "kind": kind, "metal": metal, "length_um": round(length, 3), "width_um": round(width, 3),
            "spacing_um": 0.0, "inductance_ph": round(henry * 1e12, 4), "terminals": terminals}


def pair(name, metal, length, width, spacing, terminals):
    henry = inductor.pair_inductance_h(length, width, inductor.METAL_THICKNESS_UM[metal], spacing)
    return {"name": name, "kind": "lead", "metal": metal, "length_um": round(length, 3), "width_um": round(width, 3),
            "spacing_um": round(spacing, 3), "inductance_ph": round(henry * 1e12, 4), "terminals": terminals}


# ----------------------------------------------------------------------------
# Generated cells
# ----------------------------------------------------------------------------

class Part:
    """A generated cell with its labels and bounding box, before placement."""

    def __init__(self, drawing, leads=None):
        for layer, region in drawing.regions.items():
            drawing.top.shapes(drawing.layout.layer(*layer)).insert(region.merged())
        drawing.regions = {}
        self.drawing, self.leads = drawing, leads
        self.box = drawing.top.dbbox()
        self.labels = texts(drawing)

    def at(self, trans, name):
        return trans * self.labels[name]


def place_part(top, part, x, y, transform=db.DTrans.R0):
    cell = top.layout.create_cell(part.drawing.top.name)
    cell.copy_tree(part.drawing.top)
    trans = db.DTrans(transform, db.DVector(snap(x), snap(y)))
    top.top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def span(trans, box):
    moved = trans * box
    return moved.left, moved.bottom, moved.right, moved.top


# ----------------------------------------------------------------------------
# Control
# ----------------------------------------------------------------------------

def inverter(top, x, y, gap):
    """nmos at y, pmos gap above, common gate; returns (input, output, vss, vdd) points."""
    top.pcell_at("nmos", db.DTrans(db.DVector(x, y)), model="sg13_lv_nmos", w="1u", l="0.13u", ng=1)
    top.pcell_at("pmos", db.DTrans(db.DVector(x, y + 1 + gap)), model="sg13_lv_pmos", w="2u", l="0.13u", ng=1)
    top_y = y + 1 + gap

    # Gate poly and its contact pad, left of the gate
    top.box(GATPOLY, x + 0.34, y + 1.18, x + 0.47, top_y - 0.18)
    middle = y + 1 + gap / 2
    top.box(GATPOLY, x - 0.45, middle - 0.15, x + 0.47, middle + 0.15)
    top.box(CONT, x - 0.38, middle - 0.08, x - 0.22, middle + 0.08)
    top.box(METAL1, x - 1.2, middle - 0.15, x - 0.15, middle + 0.15)

    # Drains joined, the output leaving to the right
    top.box(METAL1, x + 0.58, y + 0.5, x + 0.74, top_y + 0.5)
    top.box(METAL1, x + 0.58, middle - 0.15, x + 1.8, middle + 0.15)

    # Sources to the rails
    top.box(METAL1, x + 0.07, y - 2.0, x + 0.23, y + 0.5)
    top.box(METAL1, x + 0.07, top_y + 1.5, x + 0.23, top_y + 4.0)
    return (x - 1.2, middle), (x + 1.8, middle), (x + 0.15, y - 2.0), (x + 0.15, top_y + 4.0)


# ----------------------------------------------------------------------------
# Whole switch
# ----------------------------------------------------------------------------

def draw(devices, tanks, spiral, bleed_ohm):
    top = Top("tr_switch")
    fets = {role: Part(switch_fet_layout.draw(devices[role])) for role in ROLES}
    resonators = {role: Part(*resonator_layout.draw(tanks[role])) for role in SHUNTS}
    lines = []

    # Link coil, drawn apart once to find its pins and marker
    scratch = Drawing("link")
    coil, offset = scratch.pcell("inductor2", 0, 0, w=f"{spiral.w_um:g}u", s=f"{spiral.s_um:g}u", d=f"{spiral.d_um:g}u", nr_r=spiral.turns)
    coil_pins = resonator_layout.pins(scratch, coil, offset)
    marker = coil.dbbox_per_layer(scratch.layout.layer(*resonator_layout.IND_MARK))

    # Rows: ring, control channel, devices and lines, resonators
    margin = CORE_GAP + 8.0
    channel_top = RING_WIDTH + CHANNEL
    device_y = channel_top - min(part.box.bottom for part in fets.values())
    d_y = device_y + fets["tx_shunt"].labels["D"].y
    band = (d_y - LINE_WIDTH / 2, d_y + LINE_WIDTH / 2)
    resonator_bottom = band[1] + LINE_BELOW
    tracks = {"VDD": RING_WIDTH + 1.5 + VDD_WIDTH / 2}
    tracks.update({name: RING_WIDTH + 1.5 + VDD_WIDTH + number * TRACK_PITCH for number, name in enumerate(("txen_b", "txen_t"), 1)})
    widths = {"VDD": VDD_WIDTH, "txen_b": TRACK_WIDTH, "txen_t": TRACK_WIDTH}

    # Columns: XQT, antenna gap, XQR1, link, XQR2. The deck numbers the
    # inductor's terminals from the left, so the link's LA must face rx_mid.
    centre = {}
    centre["tx_shunt"] = RING_WIDTH + margin - resonators["tx_shunt"].box.left
    junction_x = centre["tx_shunt"] + resonators["tx_shunt"].box.right + LINE_WIDTH / 2 + 7.0
    centre["rx_shunt1"] = junction_x + LINE_WIDTH / 2 + 7.0 - resonators["rx_shunt1"].box.left
    link_x = centre["rx_shunt1"] + resonators["rx_shunt1"].box.right + CELL_GAP + marker.width() / 2
    centre["rx_shunt2"] = link_x + marker.width() / 2 + CELL_GAP - resonators["rx_shunt2"].box.left
    width = centre["rx_shunt2"] + resonators["rx_shunt2"].box.right + margin + RING_WIDTH
    height = resonator_bottom + max(part.box.height() for part in resonators.values()) + TOP_GAP + RING_WIDTH
    width, height = snap(width, 0.5), snap(height, 0.5)

    # Ground ring, Metal1 to TopMetal1, vias in patches
    outer, inner = (0, 0, width, height), (RING_WIDTH, RING_WIDTH, width - RING_WIDTH, height - RING_WIDTH)
    for metal in (*LOWER, TOPMET1):
        top.frame(metal, outer, inner)
    half = RING_PATCH / 2
    for side in ("bottom", "top", "left", "right"):
        along = width if side in ("bottom", "top") else height
        for step in range(int((along - 2 * RING_WIDTH) // RING_PITCH) + 1):
            a = RING_WIDTH + RING_PITCH / 2 + step * RING_PITCH
            if a > along - RING_WIDTH - RING_PATCH:
                break
            b = RING_WIDTH / 2
            b = {"bottom": b, "top": height - b, "left": b, "right": width - b}[side]
            box = (a - half, b - half, a + half, b + half) if side in ("bottom", "top") else (b - half, a - half, b + half, a + half)
            top.stack(box, METAL1, TOPMET1)

    # Resonators, ports down onto the line band
    nodes = {}
    for role, part in resonators.items():
        trans = place_part(top, part, centre[role], resonator_bottom - part.box.bottom)
        p, n, tie = part.at(trans, "P"), part.at(trans, "N"), part.at(trans, "VSS")
        pin_bottom = p.y - 0.5
        nodes[role] = p.x

        # P lead down into the line band, TopVia2 into the node pad
        top.box(TOPMET1, p.x - 1.5, band[0], p.x + 1.5, pin_bottom + 0.5)
        top.cuts_in(TOPVIA2, TV2_SIZE, TV2_SPACE, TV2_ENC, (p.x - 1.5, band[0], p.x + 1.5, band[1]))
        lines.append(bar(f"p_lead_{role}", "lead", "TopMetal1", pin_bottom - d_y, 3.0, [f"{SHUNTS[role]}.P"]))

        # N strap straight down to the ring, widened away from P
        top.box(TOPMET1, n.x - 1.5, RING_WIDTH - 2.0, n.x + 1.5, pin_bottom + 0.5)
        top.box(TOPMET1, n.x - 1.5, RING_WIDTH - 2.0, n.x + N_STRAP, band[0] - 1.0)
        lines.append(bar(f"n_strap_{role}", "ground", "TopMetal1", pin_bottom - RING_WIDTH, N_STRAP + 1.5, [f"{SHUNTS[role]}.N"]))

        # Substrate tie to the ring on Metal1
        top.box(METAL1, tie.x - 0.3, RING_WIDTH - 1.0, tie.x + 0.3, tie.y)

        # Drawn lead pairs of the cell; a one-turn coil starts at its pins,
        # so the PCell's own lead has no length and adds nothing
        for lead in part.leads:
            if lead["length_um"] <= 0:
                continue
            terminals = [f"{SHUNTS[role]}.XL1.la"] if lead["where"] == "inductor" else [f"{SHUNTS[role]}.P"]
            lines.append(pair(f"{lead['name']}_{role}", lead["metal"], lead["length_um"], lead["width_um"],
                              lead["spacing_um"], terminals))

    # Link coil
    link_trans = db.DTrans(db.DVector(snap(link_x), snap(resonator_bottom + 1.0)))
    top.pcell_at("inductor2", link_trans, w=f"{spiral.w_um:g}u", s=f"{spiral.s_um:g}u", d=f"{spiral.d_um:g}u", nr_r=spiral.turns)
    for name, target in (("LA", nodes["rx_shunt1"]), ("LB", nodes["rx_shunt2"])):
        pin = link_trans * coil_pins[name][1]
        top.box(TOPMET2, pin.left, band[0], pin.right, pin.bottom + 0.5)
        top.box(TOPMET2, min(pin.left, target), band[0], max(pin.right, target), band[1])
        run = abs(pin.center().x - target) + (pin.center().y - d_y)
        lines.append(bar(f"link_{name.lower()}", "line", "TopMetal2", run, LINE_WIDTH, [f"XL1.{name.lower()}"]))

    # Devices
    placed = {}
    for role in ROLES:
        part = fets[role]
        labels = part.labels
        if role == "tx_series":
            x = junction_x - JUNCTION / 2 - LANDING - (labels["D"].x + 0.25)
            trans = place_part(top, part, x, device_y)
        elif role == "rx_series":
            x = junction_x + JUNCTION / 2 + LANDING + (labels["D"].x + 0.25)
            trans = place_part(top, part, x, device_y, db.DTrans.M90)
        else:
            right = nodes[role] - 1.5 - DEVICE_GAP
            trans = place_part(top, part, right - part.box.right, device_y)
        placed[role] = trans

    # Device landings: Metal4 pin up to TopMetal2
    def landing(role, name):
        trans, label = placed[role], fets[role].labels[name]
        end = trans * db.DPoint(label.x + (0.25 if name == "D" else -0.25), label.y)
        outward = 1 if end.x > (trans * fets[role].box).center().x else -1
        x1, x2 = sorted((end.x - outward * 0.5, end.x + outward * LANDING))
        box = (x1, end.y - 2.5, x2, end.y + 2.5)
        top.box(METAL4, x1, end.y - 1.5, x2, end.y + 1.5)
        top.stack((x1, end.y - 1.5, x2, end.y + 1.5), METAL4, METAL5)
        top.stack(box, METAL5, TOPMET2)
        return box

    junction = (junction_x - JUNCTION / 2, band[0], junction_x + JUNCTION / 2, band[1])
    top.box(TOPMET2, *junction)
    for role in ("rx_series", "tx_series"):
        box = landing(role, "D")
        top.box(TOPMET2, min(box[0], junction[0]), box[1], max(box[2], junction[2]), box[3])

    # Series sources into their lines
    for role, target, name, terminal in (("tx_series", nodes["tx_shunt"], "tx", "XTS.S"), ("rx_series", nodes["rx_shunt1"], "rx", "XRS.S")):
        box = landing(role, "S")
        middle = (box[0] + box[2]) / 2
        top.box(TOPMET2, min(middle, target - 1.5), band[0], max(middle, target + 1.5), band[1])
        top.box(TOPMET2, box[0], box[1], box[2], band[1])
        lines.append(bar(name, "line", "TopMetal2", abs(target - middle), LINE_WIDTH, [terminal]))

    # Shunt drains onto their node pads. Each source bus rises through Via4
    # and TopVia1 arrays to a TopMetal1 strap that lands on the ring, so these
    # two arrays are the only path from the source to ground.
    for role in SHUNTS:
        box = landing(role, "D")
        top.box(TOPMET2, box[0], band[0], nodes[role] + 1.5, band[1])
        trans, part = placed[role], fets[role]
        s = part.at(trans, "S")
        diffusion_right = (trans * db.DPoint(part.labels["D"].x - switch_fet_layout.PORT_REACH + 0.25, 0)).x - 1.0
        bus = (s.x - 0.25, s.y - 1.5, diffusion_right, s.y + 1.5)
        top.box(METAL4, *bus)
        top.box(METAL5, *bus)
        top.cuts_in(VIA4, VIA_SIZE, VIA_SPACE, VIA_ENC, bus)
        pieces = int((bus[2] - bus[0] + STRAP_SLIT) // (STRAP_WIDTH + STRAP_SLIT)) + 1
        piece = (bus[2] - bus[0] - (pieces - 1) * STRAP_SLIT) / pieces
        for number in range(pieces):
            x1 = bus[0] + number * (piece + STRAP_SLIT)
            top.box(TOPMET1, x1, RING_WIDTH - 2.0, x1 + piece, bus[3])
            top.cuts_in(TOPVIA1, TV1_SIZE, TV1_SPACE, TV1_ENC_TM, (x1, bus[1], x1 + piece, bus[3]))
        length = s.y - RING_WIDTH
        lines.append(bar(f"ground_{role}", "ground", "TopMetal1", length, pieces * piece, [f"{INSTANCE[role]}.S"]))

    # Port pads
    top.box(TOPMET2, 0, band[0], nodes["tx_shunt"] + 1.5, band[1])
    lines.append(bar("tx_port", "line", "TopMetal2", nodes["tx_shunt"], LINE_WIDTH, ["TX"]))
    top.box(TOPMET2, nodes["rx_shunt2"] - 1.5, band[0], width, band[1])
    lines.append(bar("rx_port", "line", "TopMetal2", width - nodes["rx_shunt2"], LINE_WIDTH, ["RX"]))
    top.box(TOPMET2, junction_x - LINE_WIDTH / 2, band[1], junction_x + LINE_WIDTH / 2, height)
    lines.insert(0, bar("ant", "line", "TopMetal2", height - d_y, LINE_WIDTH, ["ANT"]))

    # Bleed resistors, RF node to the ring
    length = sizes.rhigh_length_um(bleed_ohm)
    bleeds = {"TX": (RING_WIDTH + margin / 2, band[1] + 1.5, 1), "RX": (width - RING_WIDTH - margin / 2, band[1] + 1.5, 1),
              "ANT": (junction_x + LINE_WIDTH / 2 + 3.0, height - RING_WIDTH - length - 3.0, -1)}
    for name, (x, y, up) in bleeds.items():
        rhigh_x = snap(x - 0.25, 0.01)
        low = snap(y + 0.61 if up > 0 else y, 0.01)
        top.pcell_at("rhigh", db.DTrans(db.DVector(rhigh_x, low)), w="0.5u", l=f"{length:g}u", b=0)
        if name == "ANT":
            bottom_head = low - 0.28
            stack = (rhigh_x - 1.0, bottom_head - 3.1, rhigh_x + 1.8, bottom_head - 0.3)
            top.box(METAL1, rhigh_x + 0.02, stack[3] - 0.5, rhigh_x + 0.48, low - 0.15)
            top.stack(stack, METAL1, TOPMET2)
            top.box(TOPMET2, junction_x, stack[1], stack[2], stack[3])
            top.box(METAL1, rhigh_x + 0.02, low + length + 0.15, rhigh_x + 0.48, height - RING_WIDTH + 1.0)
        else:
            stack = (x - 1.4, band[1] - 2.5, x + 1.4, band[1] + 0.3)
            top.stack(stack, METAL1, TOPMET2)
            top.box(METAL1, rhigh_x + 0.02, stack[3] - 0.5, rhigh_x + 0.48, low - 0.15)
            head_y = low + length + 0.285
            edge = 0 if name == "TX" else width
            top.box(METAL1, min(edge, rhigh_x + 0.48), head_y - 0.3, max(edge, rhigh_x + 0.02), head_y + 0.3)

    # Control inverters under the link coil, above the channel
    first = snap(link_x - 8.0, 0.01)
    base = snap(channel_top + 3.0, 0.01)
    gap = 3.0
    txen, txen_b, vss_1, vdd_1 = inverter(top, first, base, gap)
    _, txen_t, vss_2, vdd_2 = inverter(top, first + 3.0, base, gap)
    pmos_y = base + 1 + gap
    top.box(NWELL, first - 1.0, pmos_y - 0.6, first + 5.0, pmos_y + 6.0)
    # Well and substrate taps drawn as wires, as the deck reads them
    top.box(METAL1, first - 0.2, pmos_y + 3.6, first + 3.5, pmos_y + 5.3)
    top.box(ACTIV, first - 0.1, pmos_y + 4.6, first + 3.4, pmos_y + 5.2)
    top.contacts(first, pmos_y + 4.67, first + 3.3, pmos_y + 5.13)
    top.box(ACTIV, first - 0.2, base - 2.5, first + 3.2, base - 1.9)
    top.box(PSD, first - 0.3, base - 2.6, first + 3.3, base - 1.8)
    top.contacts(first - 0.13, base - 2.43, first + 3.13, base - 1.97)
    for point in (vss_1, vss_2):
        top.box(METAL1, point[0] - 0.08, RING_WIDTH - 1.0, point[0] + 0.08, base + 0.5)
    top.box(METAL1, first - 0.3, base - 2.6, first + 3.3, base - 1.6)

    # Tracks, Metal2, from the leftmost gate to the rightmost
    gates = {role: fets[role].at(placed[role], "G") for role in ROLES}
    powers = {role: fets[role].at(placed[role], "VDD") for role in ROLES}
    left = min(point.x for point in [*gates.values(), *powers.values()]) - 8.0
    right = max(point.x for point in [*gates.values(), *powers.values()]) + 8.0
    for name, y in tracks.items():
        top.box(METAL2, left, y - widths[name] / 2, right, y + widths[name] / 2)
        top.label((10, 25), name, left + 1.0, y)

    def drop(x, y_from, y_to):
        """Metal1 point down to a Metal2 track through Metal3."""
        top.via(x, y_from)
        top.box(METAL2, x - 0.2, y_from - 0.2, x + 0.2, y_from + 0.2)
        via2(x, y_from)
        top.box(METAL3, x - 0.2, min(y_from, y_to) - 0.2, x + 0.2, max(y_from, y_to) + 0.2)
        via2(x, y_to)

    def via2(x, y):
        half = VIA_SIZE / 2 + VIA_ENC
        top.box(METAL2, x - half, y - half, x + half, y + half)
        top.box(METAL3, x - half, y - half, x + half, y + half)
        top.box(VIA2, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)

    # Gates and isolation rings
    on_true = ("tx_series", "rx_shunt1", "rx_shunt2")
    for role in ROLES:
        gate = gates[role]
        drop(gate.x, gate.y, tracks["txen_t" if role in on_true else "txen_b"])
        power = powers[role]
        outward = -1 if power.x < (placed[role] * fets[role].box).center().x else 1
        outside = (placed[role] * fets[role].box).left - 1.0 if outward < 0 else (placed[role] * fets[role].box).right + 1.0
        half, feed = VIA_SIZE / 2 + VIA_ENC + 0.005, FEED_WIDTH / 2
        column = (power.x - half, power.y - RING_COLUMN / 2, power.x + half, power.y + RING_COLUMN / 2)
        top.box(METAL1, *column)
        top.box(METAL2, *column)
        top.cuts_in(VIA1, VIA_SIZE, VIA_SPACE, VIA_ENC, column)
        # The strap takes the column's height, and the drop widens away from the cell
        strap = RING_COLUMN / 2
        far = outside + outward * feed * 3
        drop_x = (min(outside - feed, far), max(outside + feed, far))
        top.box(METAL2, min(power.x - half, drop_x[0]), power.y - strap, max(power.x + half, drop_x[1]), power.y + strap)
        landing = (drop_x[0], power.y - strap, drop_x[1], power.y + strap)
        top.box(METAL3, *landing)
        top.cuts_in(VIA2, VIA_SIZE, VIA_SPACE, VIA_ENC, landing)
        top.box(METAL3, drop_x[0], tracks["VDD"] - VDD_WIDTH / 2, drop_x[1], power.y + strap)
        on_track = (drop_x[0], tracks["VDD"] - VDD_WIDTH / 2, drop_x[1], tracks["VDD"] + VDD_WIDTH / 2)
        top.cuts_in(VIA2, VIA_SIZE, VIA_SPACE, VIA_ENC, on_track)
        top.cuts_in(VIA3, VIA_SIZE, VIA_SPACE, VIA_ENC, on_track)

        # Substrate ring of the cell to the ground ring on Metal3. On Metal1
        # the two rings would be one polygon holding every contact of both,
        # which slowed kpex's resistance network of VSS several times over.
        box = placed[role] * fets[role].box
        for x in (box.left + 1.0, box.right - 1.0):
            y = box.bottom + 0.39
            top.via(x, y)
            top.box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            via2(x, y)
            top.box(METAL3, x - 0.3, RING_WIDTH - 2.0, x + 0.3, y + 0.2)

    # Inverter outputs, input and supply
    drop(txen_b[0] - 0.5, txen_b[1], tracks["txen_b"])
    drop(txen_t[0] - 0.3, txen_t[1], tracks["txen_t"])
    supply = (first - 0.2 + 0.3, pmos_y + 3.95)
    drop(*supply, tracks["VDD"])
    pads = {"TXEN": first - 5.0, "VDD": first - 13.0}

    # Two more VDD tracks on Metal4 and Metal5 over the first, joined at every
    # drop and by the VDD pad's stack, and broken around the TXEN pad's stack
    y1, y2 = tracks["VDD"] - VDD_WIDTH / 2, tracks["VDD"] + VDD_WIDTH / 2
    gap = (pads["TXEN"] - 1.5 - TRACK_GAP_M4, pads["TXEN"] + 1.5 + TRACK_GAP_M4)
    own = (pads["VDD"] - 1.5 - TRACK_GAP_M4, pads["VDD"] + 1.5 + TRACK_GAP_M4)    # the pad's stack has its own cuts
    for x1, x2 in ((left, gap[0]), (gap[1], right)):
        top.box(METAL4, x1, y1, x2, y2)
        top.box(METAL5, x1, y1, x2, y2)
        for c1, c2 in ((x1, min(x2, own[0])), (max(x1, own[1]), x2)):
            if c2 - c1 > 1.0:
                top.cuts_in(VIA4, VIA_SIZE, VIA_SPACE, VIA_ENC, (c1, y1, c2, y2))
    for name, x in pads.items():
        top.box(TOPMET2, x - 1.5, 0, x + 1.5, RING_WIDTH + 5.0)
        top.stack((x - 1.5, RING_WIDTH + 2.0, x + 1.5, RING_WIDTH + 5.0), METAL3, TOPMET2)
    # The VDD pad's Metal3 lies on the VDD track
    track = (pads["VDD"] - 1.5, max(RING_WIDTH + 2.0, tracks["VDD"] - VDD_WIDTH / 2),
             pads["VDD"] + 1.5, min(RING_WIDTH + 5.0, tracks["VDD"] + VDD_WIDTH / 2))
    top.cuts_in(VIA2, VIA_SIZE, VIA_SPACE, VIA_ENC, track)
    top.via(txen[0] + 0.3, txen[1])
    top.box(METAL2, txen[0] + 0.1, txen[1] - 0.2, txen[0] + 0.5, txen[1] + 0.2)
    via2(txen[0] + 0.3, txen[1])
    top.box(METAL3, pads["TXEN"] - 0.2, RING_WIDTH + 3.0, pads["TXEN"] + 0.2, txen[1] + 0.2)
    top.box(METAL3, pads["TXEN"] - 0.2, txen[1] - 0.2, txen[0] + 0.5, txen[1] + 0.2)

    # Ports at the edge, bodies and inner nets labelled
    top.port(TM2_PIN, TM2_TEXT, "ANT", junction_x - LINE_WIDTH / 2, height - 1.0, junction_x + LINE_WIDTH / 2, height)
    top.port(TM2_PIN, TM2_TEXT, "TX", 0, band[0], 1.0, band[1])
    top.port(TM2_PIN, TM2_TEXT, "RX", width - 1.0, band[0], width, band[1])
    for name, x in pads.items():
        top.port(TM2_PIN, TM2_TEXT, name, x - 1.5, 0, x + 1.5, 1.0)
    top.port(TM1_PIN, TM1_TEXT, "VSS", 0, height / 2 - 3.0, 1.0, height / 2 + 3.0)
    for role in ROLES:
        body = fets[role].at(placed[role], "body")
        top.box(METAL1, body.x - 0.1, body.y - 0.1, body.x + 0.1, body.y + 0.1)
        top.label(M1_TEXT, f"{INSTANCE[role]}_body", body.x, body.y)
    top.label(TM2_TEXT, "rx_mid", nodes["rx_shunt1"], (band[0] + band[1]) / 2)

    return top, lines, dict(width=width, height=height)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(sizing, gds, lines_file):
    try:
        devices, tanks, spiral, bleed = read_sizing(sizing)
        top, lines, size = draw(devices, tanks, spiral, bleed)
    except LayoutError as error:
        print(error, file=sys.stderr)
        raise SystemExit(1)
    top.write(gds)
    area = size["width"] * size["height"]
    first = f"# tr_switch.lines.toml    written by tr_switch_layout.py from {sizing} with {gds}; do not edit"
    tomlfile.write(lines_file, {"cell": "tr_switch", "width_um": size["width"], "height_um": size["height"],
                                "area_um2": round(area, 1), "line": lines}, first)
    print(f"tr_switch_layout: {size['width']:g} x {size['height']:g} um, {area / 1e6:.4f} mm2, {len(lines)} lines")


if __name__ == "__main__":
    main(globals().get("sizing", ""), globals().get("gds", ""), globals().get("lines", ""))
