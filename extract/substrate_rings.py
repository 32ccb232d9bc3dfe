# ============================================================================
# substrate_rings.py    substrate ring check of switch devices
# ============================================================================
# RC extraction cannot see a missing substrate ring, so every switch device of
# the named cell must lie alone in the hole of a closed ptap ring joined to
# the supply's label. Shapes are taken through the whole hierarchy of the cell.

import argparse
import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
NBULAY  = (32, 0)

# Metal1 to TopMetal2, bottom up, and the cut between each pair
METALS = ((8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0))
VIAS   = ((19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0))

TEXT_DATATYPE = 25
GDS_HEADER    = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def read(gds, cell):
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"{gds} is missing")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise CheckError(f"{gds} is not a GDSII stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = " ".join(str(error).split())
        raise CheckError(f"{gds} does not read ({reason})") from None
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"{gds} holds no cell {cell}")
    return layout, top


class Shapes:
    """Flat copies of the layers below one cell."""

    def __init__(self, layout, top):
        self.layout, self.top = layout, top

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer)))

    def texts(self, metal):
        return db.Texts(self.top.begin_shapes_rec(self.layout.layer(metal[0], TEXT_DATATYPE)))


# ----------------------------------------------------------------------------
# Devices and rings
# ----------------------------------------------------------------------------

def filled(region):
    return db.Region([db.Polygon(list(polygon.each_point_hull())) for polygon in region.merged().each()])


def devices(shapes):
    """Switch devices as (island, extent), left to right.

    A switch device is an nBuLay island holding an MOS gate (GatPoly over
    Activ). Its extent is the island with the NWell that touches it (the
    isolbox's ring), holes filled, so a ring must lie outside the whole
    isolbox. An NWell clear of the island, such as a guard ring further out,
    is no part of the device.
    """
    gates = shapes.region(GATPOLY) & shapes.region(ACTIV)
    wells = shapes.region(NWELL).merged()
    found = []
    for polygon in shapes.region(NBULAY).merged().each():
        island = db.Region(polygon)
        if island.overlapping(gates).is_empty():
            continue
        found.append((island, filled(island + wells.interacting(island))))
    return sorted(found, key=lambda device: (device[0].bbox().left, device[0].bbox().bottom))


def ptap(shapes):
    """Activ and pSD outside NWell and nBuLay.

    Merged with minimum coherence, so two pieces that meet at a corner point
    only stay apart and close no ring.
    """
    region = (shapes.region(ACTIV) & shapes.region(PSD)) - shapes.region(NWELL) - shapes.region(NBULAY)
    return region.merged(True, 0)


def rings(taps):
    """A substrate ring is a merged ptap polygon with a hole, kept with its holes."""
    found = []
    for polygon in taps.each():
        holes = [db.Region(db.Polygon(list(polygon.each_point_hole(number)))) for number in range(polygon.holes())]
        if holes:
            found.append((db.Region(polygon), holes))
    return found


def encloses(ring, extent, others=()):
    """The extent lies in a hole of the ring, touches no ptap of it, and has the hole to itself.

    A ring drawn across the isolbox's NWell leaves, once the NWell is taken
    out, a closed ptap ring that abuts the NWell, and that ring is refused.
    A ring around two devices is no device's own ring.
    """
    if not ring[0].interacting(extent).is_empty():
        return False
    return any((extent - hole).is_empty() and all(hole.interacting(other).is_empty() for other in others)
               for hole in ring[1])


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------

def tap_nets(shapes, taps, cell):
    """Label names and ptap shapes of each net that holds ptap.

    A ring is joined to the supply when its ptap, through Cont, Metal1 and on
    up the vias, reaches a text on a metal's text layer (datatype 25) that
    equals the supply's name. KLayout names a net with several labels by
    joining them with commas.
    """
    extractor = db.LayoutToNetlist(cell, shapes.layout.dbu)

    def layer(collection, name):
        extractor.register(collection, name)
        return collection

    cont = layer(shapes.region(CONT), "cont")
    metals = [layer(shapes.region(metal), f"metal{number}") for number, metal in enumerate(METALS, 1)]
    vias = [layer(shapes.region(via), f"via{number}") for number, via in enumerate(VIAS, 1)]
    texts = [layer(shapes.texts(metal), f"text{number}") for number, metal in enumerate(METALS, 1)]
    taps = layer(taps.dup(), "ptap")

    for region in [taps, cont, *metals, *vias]:
        extractor.connect(region)
    extractor.connect(taps, cont)
    extractor.connect(cont, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        extractor.connect(lower, via)
        extractor.connect(via, upper)
    for metal, text in zip(metals, texts):
        extractor.connect(metal, text)
    extractor.extract_netlist()

    # The extractor makes no circuit at all when it finds no net
    circuit = extractor.netlist().circuit_by_name(cell)
    if circuit is None and taps.is_empty():
        return []
    if circuit is None:
        raise CheckError(f"the connectivity extraction returned no circuit {cell}")
    nets = []
    for net in circuit.each_net():
        region = extractor.shapes_of_net(net, taps, False)
        if not region.is_empty():
            nets.append(([name for name in net.name.split(",") if name], region))
    return nets


def ring_nets(ring, nets):
    return sorted({name for names, region in nets if not region.overlapping(ring[0]).is_empty() for name in names})


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(gds, cell, supply="VSS"):
    """Finding lines, none when every switch device is in a ring on the supply, and the PASS summary."""
    layout, top = read(gds, cell)
    shapes = Shapes(layout, top)
    found = devices(shapes)
    if not found:
        return [f"no switch device (nBuLay island holding a gate) in {cell}"], ""

    taps = ptap(shapes)
    candidates = rings(taps)
    nets = tap_nets(shapes, taps, cell)
    contacts = shapes.region(CONT) & shapes.region(METALS[0])
    lines, used = [], set()
    for number, (island, extent) in enumerate(found, 1):
        centre = island.bbox().center() * layout.dbu
        where = f"device {number} at ({centre.x:.3f}, {centre.y:.3f}) um"
        others = [other for other_number, (other, _) in enumerate(found, 1) if other_number != number]
        around = [index for index, ring in enumerate(candidates) if encloses(ring, extent, others)]
        if not around:
            shared = any(encloses(ring, extent) for ring in candidates)
            lines.append(f"{where} shares its substrate ring with another device" if shared
                         else f"{where} has no closed substrate ring outside its isolbox")
            continue
        joined = [index for index in around if supply in ring_nets(candidates[index], nets)]
        if joined:
            used.update(joined)
            continue
        for index in around:
            ring = candidates[index]
            names = ring_nets(ring, nets)
            if (contacts & ring[0]).is_empty():
                lines.append(f"{where} has a substrate ring without Cont to Metal1")
            elif names:
                lines.append(f"{where} has a substrate ring on {', '.join(names)}, not {supply}")
            else:
                lines.append(f"{where} has a substrate ring joined to no {supply} label")
    summary = f"{plural(len(found), 'switch device')} in {plural(len(used), 'substrate ring')} on {supply}"
    return lines, summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="substrate_rings")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--supply", default="VSS")
    args = parser.parse_args(argv)
    try:
        lines, summary = check(args.gds, args.cell, args.supply)
    except CheckError as error:
        lines = [str(error)]
    for line in lines:
        print(f"substrate_rings {args.cell}: FAIL {line}")
    if not lines:
        print(f"substrate_rings {args.cell}: PASS {summary}")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
