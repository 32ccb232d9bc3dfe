# ============================================================================
# resonator_layout.py    inductor2 and cap_cmim resonator cell generator
# ============================================================================
# klayout -zz -r resonator_layout.py -rd tuning=FILE.toml -rd cell=NAME -rd gds=FILE.gds -rd leads=FILE.toml

import sys

import klayout.db as db

from bonpole import sizes as rules
from bonpole import tomlfile
from bonpole.drawing import (ACTIV, CONT, M1_PIN, M1_TEXT, METAL1, METAL5, PSD, TM1_PIN, TM1_TEXT, TOPMET1, TOPMET2,
                             TOPVIA1, TOPVIA2, Drawing, snap)
from bonpole.tuning import TuningError, read

# ----------------------------------------------------------------------------
# Rules and distances, um
# ----------------------------------------------------------------------------

IND_MARK   = (27, 0)
SPIRAL     = (134, 0)
METAL_NAME = {TOPMET1: "TopMetal1", TOPMET2: "TopMetal2"}
IND_PIN    = {(126, 2): TOPMET1, (134, 2): TOPMET2}
MIM_M5_ENC = 0.60    # bottom plate around the MIM
TV1_SIZE   = 0.42
TV1_SPACE  = 0.42
TV1_M5_ENC = 0.10
TV1_TM_ENC = 0.42
TV2_SIZE   = 0.90
TV2_SPACE  = 1.06
TV2_ENC    = 0.50
CAP_GAP    = 3.00    # inductor pins to the bottom plate
PORT_REACH = 2.00    # leads run on past the bottom plate to the ports
PIN_DEPTH  = 1.00
TIE_GAP    = 3.00    # bottom plate and leads to the substrate tie
TIE_LENGTH = 6.00
SMALL_PIN  = 0.20


def pins(drawing, cell, offset):
    """{name: (metal, box)} of the inductor PCell's LA and LB pins."""
    layout = drawing.layout
    found = {}
    texts = [shape for shape in cell.shapes(layout.layer(27, 25)).each() if shape.is_text()]
    for pin, metal in IND_PIN.items():
        for box in drawing.shapes(cell, pin, offset):
            names = [text.text_string for text in texts if box.enlarged(0.01).contains(text.text_dpos + offset)]
            if len(names) == 1:
                found[names[0]] = (metal, box)
    if sorted(found) != ["LA", "LB"]:
        raise SystemExit(f"resonator_layout: the inductor2 PCell drew pins {sorted(found)}, not LA and LB")
    return found


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw(resonator):
    drawing = Drawing(resonator.cell)
    spiral, side = resonator.spiral, resonator.cap_um

    # Inductor with its pins at y = 0, its marker above
    coil, offset = drawing.pcell("inductor2", 0, 0, w=f"{spiral.w_um:g}u", s=f"{spiral.s_um:g}u",
                                 d=f"{spiral.d_um:g}u", nr_r=spiral.turns)
    found = pins(drawing, coil, offset)
    la, lb = found["LA"][1], found["LB"][1]
    marker = [shape.dbbox().moved(offset) for shape in coil.shapes(drawing.layout.layer(*IND_MARK)).each()]
    if not marker or min(box.bottom for box in marker) < min(la.bottom, lb.bottom):
        raise SystemExit("resonator_layout: the inductor2 marker reaches below its pins")
    marker_bottom = min(box.bottom for box in marker)
    if la.center().x > lb.center().x:
        raise SystemExit("resonator_layout: LA is drawn right of LB")
    top = min(la.bottom, lb.bottom)

    # Cap below LA, its bottom plate reaching across under LB
    plate_top = top - CAP_GAP
    mim_top = plate_top - MIM_M5_ENC
    cap, corner = drawing.pcell("cmim", la.right - side, mim_top - side, w=f"{side:g}u", l=f"{side:g}u")
    mim = (corner.x, corner.y, corner.x + side, corner.y + side)
    plate = (mim[0] - MIM_M5_ENC, mim[1] - MIM_M5_ENC, mim[2] + MIM_M5_ENC, mim[3] + MIM_M5_ENC)
    drawing.box(METAL5, plate[2], plate[1], lb.right, plate[3])
    port_y = plate[1] - PORT_REACH

    # Leads on TopMetal1 from each pin down to the ports
    for name, box in (("LA", la), ("LB", lb)):
        metal = found[name][0]
        drawing.box(TOPMET1, box.left, port_y, box.right, box.top)
        if metal == TOPMET2:
            # Cuts stay below the marker, inside which the deck joins no metal
            drop = (box.left, box.bottom - box.width(), box.right, box.top)
            drawing.box(TOPMET2, *drop)
            drawing.cuts(TOPVIA2, TV2_SIZE, TV2_SPACE, drop[0] + TV2_ENC, drop[1] + TV2_ENC, drop[2] - TV2_ENC,
                         min(drop[3], marker_bottom) - TV2_ENC)

    # LA covers the top plate; LB lands on the bottom plate through TopVia1
    landing = (max(lb.left, plate[2]) + TV1_TM_ENC, plate[1] + TV1_M5_ENC, lb.right - TV1_TM_ENC, plate[3] - TV1_M5_ENC)
    drawing.cuts(TOPVIA1, TV1_SIZE, TV1_SPACE, *landing)

    # Ports at the lead ends
    drawing.port(TM1_PIN, TM1_TEXT, "P", la.left, port_y, la.right, port_y + PIN_DEPTH)
    drawing.port(TM1_PIN, TM1_TEXT, "N", lb.left, port_y, lb.right, port_y + PIN_DEPTH)

    # Lead pairs: the PCell's own up to the spiral, then the drawn ones to the cap and to the ports
    spiral_bottom = min(shape.dbbox().moved(offset).bottom for shape in coil.shapes(drawing.layout.layer(*SPIRAL)).each())
    pin_y, cap_y = (la.center().y + lb.center().y) / 2, (mim[1] + mim[3]) / 2
    spacing, width = lb.center().x - la.center().x, min(la.width(), lb.width())
    leads = [
        {"name": "coil", "where": "inductor", "metal": METAL_NAME[found["LA"][0]], "length_um": spiral_bottom - pin_y},
        {"name": "cap", "where": "inductor", "metal": "TopMetal1", "length_um": pin_y - cap_y},
        {"name": "ports", "where": "tank", "metal": "TopMetal1", "length_um": cap_y - (port_y + PIN_DEPTH / 2)},
    ]
    for lead in leads:
        lead.update(width_um=round(width, 3), spacing_um=round(spacing, 3), length_um=round(lead["length_um"], 3))

    # Substrate tie on VSS, left of the cap
    tie_right = min(plate[0], la.left) - TIE_GAP
    tie_left = tie_right - rules.TAP_WIDTH_UM
    tie_bottom, tie_top = port_y, port_y + TIE_LENGTH
    enc = rules.PSD_ENC_UM
    drawing.box(ACTIV, tie_left, tie_bottom, tie_right, tie_top)
    drawing.box(PSD, tie_left - enc, tie_bottom - enc, tie_right + enc, tie_top + enc)
    drawing.box(METAL1, tie_left + 0.07, tie_bottom + 0.07, tie_right - 0.07, tie_top - 0.07)
    drawing.contacts(tie_left + 0.15, tie_bottom + 0.15, tie_right - 0.15, tie_top - 0.15)
    half = SMALL_PIN / 2
    middle_x, middle_y = snap((tie_left + tie_right) / 2), snap((tie_bottom + tie_top) / 2)
    drawing.port(M1_PIN, M1_TEXT, "VSS", middle_x - half, middle_y - half, middle_x + half, middle_y + half)
    return drawing, leads


def main(tuning_file, cell, gds_file, leads_file):
    try:
        resonator = read(tuning_file, cell)
    except TuningError as error:
        print(f"resonator_layout: {error}", file=sys.stderr)
        raise SystemExit(1)
    drawing, leads = draw(resonator)
    drawing.write(gds_file)
    if leads_file:
        first = f"# {cell}.leads.toml    written by resonator_layout.py with {gds_file}: drawn lead pairs"
        tomlfile.write(leads_file, {"lead": leads}, first)


if __name__ == "__main__":
    main(globals().get("tuning", ""), globals().get("cell", ""), globals().get("gds", ""), globals().get("leads", ""))
