# ============================================================================
# deck_lvs.py    kit LVS deck and well tie check of a cell
# ============================================================================
# Stands in for signoff's lvs on cells with an isolbox, which signoff 1.6c
# cannot read in a schematic. The kit's deck matches devices, nets and pins.
# It never joins nBuLay to the NWell ring, because the isolbox's Recog.diode
# turns the ring's n+ into no tap, so the VDD tie of each isolbox is checked
# here on the drawn layers instead.

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

DECK_MINUTES = 10

ACTIV, CONT, METAL1, M1_TEXT, PSD, NWELL, NBULAY = (1, 0), (6, 0), (8, 0), (8, 25), (14, 0), (31, 0), (32, 0)

# Metal1 to TopMetal2 with the cuts between, for the supply's connectivity
METALS      = ((8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0))
CUT_LAYERS  = ((19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0))
TEXT_METALS = {layer for layer, _ in METALS}

LETTERS = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "rhigh": "R", "rppd": "R", "rsil": "R", "isolbox": "D",
           "cap_cmim": "C", "inductor2": "L"}

# The deck names the device of the inductor2 PCell after its model, inductor
DECK_MODELS = {"inductor2": "inductor"}


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Schematic in the deck's form
# ----------------------------------------------------------------------------

def flat_netlist(text, source, cell):
    """One .subckt of the cell with every call of a subcircuit of the same file expanded.

    An inner net of instance XA becomes XA_net, as in the labels of the top
    cell and in signoff's flat names, and an element XM1 in it becomes XXA_M1.
    """
    circuits, order, current = {}, [], None
    for number, line in enumerate(text.replace("\n+", " ").splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise CheckError(f"{source}:{number}: a .subckt line out of place")
            current = words[1].lower()
            circuits[current] = ([word for word in words[2:] if "=" not in word], [])
            order.append(words[1])
        elif keyword == ".ends":
            if current is None:
                raise CheckError(f"{source}:{number}: .ends with no .subckt")
            current = None
        elif keyword == ".end" or keyword.startswith("."):
            continue
        elif current is None:
            raise CheckError(f"{source}:{number}: '{words[0]}' outside a .subckt")
        else:
            circuits[current][1].append((number, words))
    if cell.lower() not in circuits:
        raise CheckError(f"{source}: holds no .subckt {cell}")

    def expand(name, nets, prefix, depth):
        if depth > 8:
            raise CheckError(f"{source}: subcircuits nest more than 8 deep under {cell}")
        ports, elements = circuits[name]
        lines = []
        for number, words in elements:
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop().lower() if nodes else ""
            if words[0][0] in "xX" and model in circuits:
                if any("=" in word for word in words[1:]):
                    raise CheckError(f"{source}:{number}: {words[0]} passes parameters to {model}")
                inner = circuits[model][0]
                if len(inner) != len(nodes):
                    raise CheckError(f"{source}:{number}: {words[0]} gives {len(nodes)} nodes to {model}, which has {len(inner)}")
                outer = [nets.get(node, f"{prefix}{node}") for node in nodes]
                lines += expand(model, dict(zip(inner, outer)), f"{prefix}{words[0]}_", depth + 1)
            else:
                renamed = [nets.get(node, f"{prefix}{node}") for node in nodes]
                element = f"{words[0][0]}{prefix}{words[0][1:]}" if prefix else words[0]
                lines.append(" ".join([element, *renamed, *([model] if model else []), *[word for word in words[1:] if "=" in word]]))
        return lines

    top_ports = circuits[cell.lower()][0]
    name = next(each for each in order if each.lower() == cell.lower())
    body = expand(cell.lower(), {port: port for port in top_ports}, "", 0)
    return "\n".join([f".subckt {name} {' '.join(top_ports)}", *body, f".ends {name}"]) + "\n"


def top_labels(gds, cell, path):
    """The layout written to path with the metal labels of every cell below the top dropped.

    Each generated cell labels its own pins (D, S, body), which would name
    several nets alike in the whole switch; the top cell labels every net it
    needs. The kit's PCells keep their own labels, such as an inductor's LA
    and LB, which name no net of the top cell while they stay in their cells.
    """
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds} does not read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"{gds} holds no cell {cell}")
    texts = [index for index in layout.layer_indexes() if layout.get_info(index).datatype == 25
             and layout.get_info(index).layer in TEXT_METALS]
    for index in top.called_cells():
        for layer in texts:
            layout.cell(index).shapes(layer).clear()
    layout.write(str(path))
    return path

def deck_netlist(text, source):
    """The xschem netlist with each kit subcircuit call as the deck's element."""
    lines = []
    for number, line in enumerate(text.replace("\n+", " ").splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            lines.append(line)
            continue
        if words[0][0] not in "xX":
            raise CheckError(f"{source}:{number}: '{words[0]}' is no subcircuit call of a kit device")
        nets = [word for word in words[1:] if "=" not in word]
        model = nets.pop().lower() if nets else ""
        if model not in LETTERS:
            raise CheckError(f"{source}:{number}: {words[0]} uses '{model}', which this check does not map")
        parameters = [word for word in words[1:] if "=" in word]
        lines.append(" ".join([f"{LETTERS[model]}{words[0][1:]}", *nets, DECK_MODELS.get(model, model), *parameters]))
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise CheckError(f"{source}: holds no .subckt")
    return "\n".join(lines) + "\n"


def split_rings(text):
    """The deck's schematic with each isolbox's NWell terminal on a net of its own.

    The deck joins an isolbox's n terminal to nBuLay only, never to the NWell
    ring and its contacts, so every drawn ring is a net of its own there. The
    schematic is given the same, and well_ties checks on the drawn layers that
    each ring is tied to the supply.
    """
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Dd" and "isolbox" in (word.lower() for word in words) and len(words) > 3:
            words[2] = f"{words[0]}_ring"
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Kit deck
# ----------------------------------------------------------------------------

def run_deck(gds, netlist, cell, folder):
    deck = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    if not deck.is_file():
        raise CheckError(f"the kit's LVS script {deck} is missing")
    command = [sys.executable, str(deck), f"--layout={gds}", f"--netlist={netlist}", f"--topcell={cell}",
               f"--run_dir={folder}", "--run_mode=deep"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=DECK_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise CheckError(f"the kit's LVS deck did not finish in {DECK_MINUTES} minutes") from None
    (folder / "deck.out").write_text(done.stdout + done.stderr)
    if re.search(r"KLayout run failed|Traceback|ArgumentError", done.stdout + done.stderr):
        raise CheckError(f"the kit's LVS deck failed to run; see {folder / 'deck.out'}")
    database = folder / f"{cell}.lvsdb"
    if not database.is_file():
        raise CheckError(f"the kit's LVS deck wrote no {database.name}; see {folder / 'deck.out'}")
    return database


def differences(database, cell, supply="VDD"):
    """Lines on every device, net and pin that the deck did not pair.

    A port is missing from the deck's layout circuit when its label lies on a
    net without devices. That is the supply's case, whose ring the deck never
    joins to the isolbox, so only the supply may be missing here and its tie
    is checked by well_ties.
    """
    lvs = db.LayoutVsSchematic()
    lvs.read(str(database))
    crossing = lvs.xref()
    pairs = [pair for pair in crossing.each_circuit_pair() if pair.first() and pair.first().name.lower() == cell.lower()]
    if not pairs:
        return [f"the deck paired no schematic circuit with {cell}"]
    pair = pairs[0]
    lines = [] if pair.second() else [f"the schematic has no circuit {cell}"]
    if pair.status() != db.NetlistCrossReference.Match:
        lines.append(f"{cell} does not match ({pair.status()})")

    def name(item):
        return item.expanded_name() if item else "nothing"

    if pair.second():
        # A net with several labels (an inductor's LA and a port) joins their names with commas
        drawn = {name.upper() for pin in pair.first().each_pin() for name in pin.name().split(",")}
        for pin in pair.second().each_pin():
            if pin.name().upper() not in drawn and pin.name().upper() != supply.upper():
                lines.append(f"the port {pin.name()} has no label on its net in the layout")

    for kind, each in (("net", crossing.each_net_pair), ("device", crossing.each_device_pair), ("pin", crossing.each_pin_pair)):
        for one in each(pair):
            if one.status() != db.NetlistCrossReference.Match:
                lines.append(f"{kind} {name(one.first())} in the layout against {name(one.second())} in the schematic")
    return lines


# ----------------------------------------------------------------------------
# Isolation well ties
# ----------------------------------------------------------------------------

def well_ties(gds, cell, supply="VDD"):
    """Lines on every isolbox whose NWell ring is not tapped on the supply's Metal1."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        return [f"{gds} holds no cell {cell}"]

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    metal = region(METAL1)
    supply_metal = supply_metal1(layout, top, supply)
    if supply_metal is None:
        return [f"no {supply} label on metal in the top cell"]
    taps = region(CONT) & (region(ACTIV) - region(PSD)) & region(NWELL) & supply_metal

    wells = region(NBULAY)
    if wells.is_empty():
        return ["the layout holds no nBuLay, so no isolbox"]
    lines = []
    for number, well in enumerate(wells.each(), 1):
        ring = region(NWELL).interacting(db.Region(well))
        if (taps & ring).is_empty():
            lines.append(f"isolbox {number} at {well.bbox().center() * layout.dbu} has no contact from its NWell ring to {supply}")
    return lines


def supply_metal1(layout, top, supply):
    """The Metal1 of the net that a supply label in the top cell names, through every via up to TopMetal2."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = [extractor.make_layer(layout.layer(*layer), f"metal{number}") for number, layer in enumerate(METALS)]
    cuts = [extractor.make_layer(layout.layer(*layer), f"cut{number}") for number, layer in enumerate(CUT_LAYERS)]
    labels = [extractor.make_text_layer(layout.layer(layer, 25), f"text{number}") for number, (layer, _) in enumerate(METALS)]
    for metal in metals:
        extractor.connect(metal)
    for lower, cut, upper in zip(metals, cuts, metals[1:]):
        extractor.connect(lower, cut)
        extractor.connect(cut, upper)
    for metal, label in zip(metals, labels):
        extractor.connect(metal, label)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    net = circuit.net_by_name(supply) if circuit else None
    if net is None:
        return None
    return extractor.shapes_of_net(net, metals[0], True).merged()


def check(gds, netlist, cell, folder):
    gds, netlist, folder = Path(gds), Path(netlist), Path(folder)
    for path in (gds, netlist):
        if not path.is_file():
            raise CheckError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    converted = folder / f"{cell}.cdl"
    converted.write_text(split_rings(deck_netlist(flat_netlist(netlist.read_text(), str(netlist), cell), str(netlist))))
    labelled = top_labels(gds, cell, folder / f"{cell}.labels.gds")
    database = run_deck(labelled.resolve(), converted.resolve(), cell, folder.resolve())
    lines = differences(database, cell)
    if isolated(converted.read_text()):
        lines += well_ties(labelled, cell)
    return lines


def isolated(text):
    """Whether a netlist, in xschem's form or the deck's, holds an isolbox."""
    return any(words[0][0] in "DdXx" and "isolbox" in (word.lower() for word in words)
               for words in map(str.split, text.splitlines()) if words)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="deck_lvs")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--folder", required=True)
    args = parser.parse_args(argv)
    try:
        lines = check(args.gds, args.netlist, args.cell, args.folder)
    except CheckError as error:
        print(f"deck_lvs {args.cell}: FAIL {error}")
        return 1
    for line in lines:
        print(f"deck_lvs {args.cell}: FAIL {line}")
    if not lines:
        wells = ", and every isolbox ring is tied to VDD" if isolated(Path(args.netlist).read_text()) else ""
        print(f"deck_lvs {args.cell}: PASS devices, nets and pins match{wells}")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
