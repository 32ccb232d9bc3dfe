# ============================================================================
# switch_fet_layout.py    isolated switch device cell generator
# ============================================================================
# klayout -zz -r switch_fet_layout.py -rd sizes=FILE.toml -rd gds=FILE.gds

import sys

from bonpole import sizes as rules
from bonpole.drawing import ACTIV, GATPOLY, M1_PIN, M1_TEXT, M4_PIN, M4_TEXT, METAL1, METAL2, PSD, Drawing, snap
from bonpole.sizes import SizeError, read_switch_fet

# ----------------------------------------------------------------------------
# Distances, um
# ----------------------------------------------------------------------------

PIN_DEPTH  = 0.50    # D and S pins, along the bus
RING_GAP   = 1.50    # isolbox outer edge to the substrate ring
RES_GAP    = 2.00    # isolbox outer edge to the resistor heads
PORT_REACH = 2.00    # Metal3 and Metal4 of each bus run this far past the diffusion
GATE_PAD   = (0.25, 0.85)    # poly pad of the gate strap, from the diffusion's right edge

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


if __name__ == "__main__":
    main(globals().get("sizes", ""), globals().get("gds", ""))
