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

LETTERS = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "rhigh": "R", "rppd": "R", "rsil": "R", "isolbox": "D",
           "cap_cmim": "C", "inductor2": "L"}

# The deck names the device of the inductor2 PCell after its model, inductor
DECK_MODELS = {"inductor2": "inductor"}


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Schematic in the deck's form
# ----------------------------------------------------------------------------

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
        drawn = {pin.name().upper() for pin in pair.first().each_pin()}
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

    labels = [text for text in db.Texts(top.shapes(layout.layer(*M1_TEXT))).each() if text.string == supply]
    if not labels:
        return [f"no {supply} label on Metal1 in the top cell"]
    metal = region(METAL1)
    supply_metal = db.Region()
    for text in labels:
        supply_metal += metal.interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1, 1)))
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


def check(gds, netlist, cell, folder):
    gds, netlist, folder = Path(gds), Path(netlist), Path(folder)
    for path in (gds, netlist):
        if not path.is_file():
            raise CheckError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    converted = folder / f"{cell}.cdl"
    converted.write_text(deck_netlist(netlist.read_text(), str(netlist)))
    database = run_deck(gds.resolve(), converted.resolve(), cell, folder.resolve())
    lines = differences(database, cell)
    if isolated(converted.read_text()):
        lines += well_ties(gds, cell)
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
