# ============================================================================
# lines.py    line inductances added to the extracted switch
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from bonpole import ngspice, spice, tomlfile

CELL      = "tr_switch"
KINDS     = ("line", "lead", "ground")
METALS    = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
KEYS      = ("name", "kind", "metal", "length_um", "width_um", "spacing_um", "inductance_ph", "terminals")
POSITIVE  = ("length_um", "width_um", "inductance_ph")
OUTLINE   = ("width_um", "height_um", "area_um2")
NAME      = re.compile(r"[A-Za-z0-9_]+")
TIMEOUT_S = 1200

# Pins of the kit devices, in the order of their subcircuits
PINS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "inductor2":    ("la", "lb", "sub"),
    "cap_cmim":     ("p", "n"),
    "rhigh":        ("1", "2", "bn"),
    "rppd":         ("1", "2", "bn"),
    "rsil":         ("1", "2", "bn"),
    "isolbox":      ("isosub", "nwell", "bn"),
}

# Devices whose pins never carry a joined node's return
CONTACTS = ("cap_cmim",)

# Pins that the extraction may write either way round
SWAPS = {
    "sg13_lv_nmos": (0, 2),
    "sg13_lv_pmos": (0, 2),
    "sg13_hv_nmos": (0, 2),
    "sg13_hv_pmos": (0, 2),
    "inductor2":    (0, 1),
    "rhigh":        (0, 1),
    "rppd":         (0, 1),
    "rsil":         (0, 1),
}

# Bench output
ECHOED   = re.compile(r'(?im)^\s*echo\s+"?\s*([A-Za-z_]\w*)\s*=\s*\$&')
PRINTED  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
WITHHELD = re.compile(r"(?im)^\s*(figures withheld\b.*?)\s*$")
FAILED   = re.compile(r"undefined parameter|no such (vector|command)|unable to open|could not find|unknown subckt", re.IGNORECASE)


class LinesError(ValueError):
    pass


def read_text(path, what="file"):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LinesError(f"{path}: cannot read {what} ({error.strerror})") from None
    except UnicodeDecodeError:
        raise LinesError(f"{path}: not a text {what}") from None
    if "\0" in text:
        raise LinesError(f"{path}: not a text {what}")
    return text


def bare(node):
    return node.split(".")[0]


def wildcard(node):
    return bare(node).lstrip("\\").startswith("$")


# ----------------------------------------------------------------------------
# Lines file
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Line:
    name: str
    kind: str
    metal: str
    length_um: float
    width_um: float
    spacing_um: float
    inductance_ph: float
    terminals: tuple


@dataclass(frozen=True)
class Lines:
    path: Path
    cell: str
    entries: tuple


def _number(entry, key, where):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LinesError(f"{where} has {key} = {value!r}, not a number")
    if key in POSITIVE and value <= 0:
        raise LinesError(f"{where} has {key} = {value!r}, not a positive number")
    if value < 0:
        raise LinesError(f"{where} has {key} = {value!r}, less than 0")
    return float(value)


def _entry(entry, index, path):
    where = f"{path}: line {index}"
    if not isinstance(entry, dict):
        raise LinesError(f"{where} is not a table")
    name = entry.get("name")
    if isinstance(name, str):
        where += f" ({name})"
    missing = [key for key in KEYS if key not in entry]
    if missing:
        raise LinesError(f"{where} has no {', '.join(missing)}")
    unknown = [key for key in entry if key not in KEYS]
    if unknown:
        raise LinesError(f"{where} has the unknown key {', '.join(unknown)}")

    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise LinesError(f"{where} has the name {name!r}, not one of letters, digits and _")
    if entry["kind"] not in KINDS:
        raise LinesError(f"{where} has the kind {entry['kind']!r}, not one of {', '.join(KINDS)}")
    if entry["metal"] not in METALS:
        raise LinesError(f"{where} has the metal {entry['metal']!r}, not one of {', '.join(METALS)}")
    values = {key: _number(entry, key, where) for key in ("length_um", "width_um", "spacing_um", "inductance_ph")}
    if values["spacing_um"] and entry["kind"] != "lead":
        raise LinesError(f"{where} is a {entry['kind']} with spacing_um = {values['spacing_um']:g}, which only a lead pair has")

    terminals = entry["terminals"]
    if not isinstance(terminals, list) or not terminals:
        raise LinesError(f"{where} has no terminals")
    for terminal in terminals:
        if not isinstance(terminal, str) or not terminal or re.search(r"\s", terminal) or terminal.startswith(".") or terminal.endswith("."):
            raise LinesError(f"{where} has the terminal {terminal!r}, not a port, INSTANCE.PIN or PATH.pin")
    seen = {}
    for terminal in terminals:
        if terminal.casefold() in seen:
            raise LinesError(f"{where} lists the terminal {seen[terminal.casefold()]} twice")
        seen[terminal.casefold()] = terminal
    return Line(name, entry["kind"], entry["metal"], values["length_um"], values["width_um"], values["spacing_um"],
                values["inductance_ph"], tuple(terminals))


def read(path):
    path = Path(path)
    table = tomlfile.read(path, LinesError)
    unknown = [key for key in table if key not in ("cell", "line", *OUTLINE)]
    if unknown:
        raise LinesError(f"{path}: unknown key {', '.join(unknown)}")
    for key in OUTLINE:
        value = table.get(key, 1.0)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LinesError(f"{path}: {key} = {value!r} is not a positive number")
    if table.get("cell") != CELL:
        raise LinesError(f"{path}: cell is {table.get('cell')!r}, not {CELL!r}")
    entries = table.get("line")
    if not isinstance(entries, list) or not entries:
        raise LinesError(f"{path}: no [[line]] tables")

    lines = tuple(_entry(entry, index, path) for index, entry in enumerate(entries, 1))
    seen = set()
    for line in lines:
        if line.name.casefold() in seen:
            raise LinesError(f"{path}: the line name {line.name} is used twice")
        seen.add(line.name.casefold())
    return Lines(path, CELL, lines)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nets: tuple
    pins: tuple | None


@dataclass(frozen=True)
class Schematic:
    path: Path
    cell: str
    ports: tuple
    devices: tuple
    instances: dict
    instance_pins: dict

    def resolve(self, terminal):
        """A port name, or the (device index, pin index) pairs that a terminal stands for."""
        if "." not in terminal:
            for port in self.ports:
                if port.casefold() == terminal.casefold():
                    return port
            raise LinesError(f"terminal {terminal} is no port of {self.cell} in {self.path}")

        head, pin = terminal.rsplit(".", 1)
        for index, device in enumerate(self.devices):
            if device.path.casefold() != head.casefold():
                continue
            if device.pins is None:
                raise LinesError(f"terminal {terminal}: the model {device.model} of {device.path} has no pin names here")
            folded = [name.casefold() for name in device.pins]
            if pin.casefold() not in folded:
                raise LinesError(f"terminal {terminal}: {device.path} ({device.model}) has the pins {' '.join(device.pins)}, not {pin}")
            return [(index, folded.index(pin.casefold()))]

        instance = self.instances.get(head.casefold())
        if instance is None:
            raise LinesError(f"terminal {terminal} names no device or top-level instance of {self.cell} in {self.path}")
        name, pins = instance
        if pin.casefold() not in (port.casefold() for port in pins):
            raise LinesError(f"terminal {terminal}: {name} has the pins {' '.join(pins)}, not {pin}")
        found = self.instance_pins.get((head.casefold(), pin.casefold()), [])
        if not found:
            raise LinesError(f"terminal {terminal}: no device inside {name} sits on its pin {pin}")
        return found

    def inside(self, terminal):
        """Whether a terminal names the pin of a device inside a cell instance."""
        head = terminal.rsplit(".", 1)[0].casefold()
        return "." in head and any(device.path.casefold() == head for device in self.devices)


def _instance(words, path, number):
    plain = []
    for word in words[1:]:
        if "=" in word:
            break
        plain.append(word)
    if len(plain) < 2:
        raise LinesError(f"{path}:{number}: {words[0]} has no nodes and model")
    return plain[:-1], plain[-1]


def _subcircuits(text, path):
    cells, current = {}, None
    for number, line in spice.logical_lines(text, path, LinesError):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LinesError(f"{path}:{number}: .subckt inside .subckt {current[0]}")
            if len(words) < 2:
                raise LinesError(f"{path}:{number}: .subckt without a name")
            if words[1].casefold() in cells:
                raise LinesError(f"{path}:{number}: .subckt {words[1]} is defined twice")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            current = (words[1], tuple(ports), [])
            cells[words[1].casefold()] = current
        elif keyword == ".ends":
            if current is None:
                raise LinesError(f"{path}:{number}: .ends without .subckt")
            current = None
        elif current is not None and not keyword.startswith("."):
            current[2].append((number, words))
    if current is not None:
        raise LinesError(f"{path}: .subckt {current[0]} has no .ends")
    return cells


def _expand(cells, name, path, stack):
    """(instance path, model, nets) of every device below a subcircuit, its inner nets as X/net."""
    _, _, body = cells[name.casefold()]
    found = []
    for number, words in body:
        if words[0][0] not in "Xx":
            raise LinesError(f"{path}:{number}: {words[0]} is no subcircuit instance, and only those are read")
        nodes, model = _instance(words, path, number)
        child = cells.get(model.casefold())
        if child is None:
            found.append(((words[0],), model, nodes))
            continue
        if model.casefold() in stack:
            raise LinesError(f"{path}:{number}: {model} instantiates itself")
        if len(nodes) != len(child[1]):
            raise LinesError(f"{path}:{number}: {words[0]} gives {len(nodes)} nodes to {model}, which has {len(child[1])} pins")
        mapping = {pin.casefold(): node for pin, node in zip(child[1], nodes)}
        for inner, inner_model, inner_nets in _expand(cells, model, path, stack + (model.casefold(),)):
            nets = [mapping.get(net.casefold(), f"{words[0]}/{net}") for net in inner_nets]
            found.append(((words[0], *inner), inner_model, nets))
    return found


def flatten(path, cell=CELL):
    """Every device of the cell in an xschem netlist, with its path and flat nets."""
    path = Path(path)
    cells = _subcircuits(read_text(path, "netlist"), path)
    if cell.casefold() not in cells:
        raise LinesError(f"{path}: no .subckt {cell}")
    name, ports, body = cells[cell.casefold()]

    devices, instances, instance_pins = [], {}, {}
    for number, words in body:
        if words[0][0] not in "Xx":
            raise LinesError(f"{path}:{number}: {words[0]} is no subcircuit instance, and only those are read")
        nodes, model = _instance(words, path, number)
        child = cells.get(model.casefold())
        if child is None:
            devices.append(Device(words[0], model, tuple(nodes), PINS.get(model.lower())))
            continue
        if len(nodes) != len(child[1]):
            raise LinesError(f"{path}:{number}: {words[0]} gives {len(nodes)} nodes to {model}, which has {len(child[1])} pins")
        instances[words[0].casefold()] = (words[0], child[1])
        mapping = {pin.casefold(): node for pin, node in zip(child[1], nodes)}
        pins = {pin.casefold() for pin in child[1]}
        for inner, inner_model, inner_nets in _expand(cells, model, path, (name.casefold(), model.casefold())):
            nets = [mapping.get(net.casefold(), f"{words[0]}/{net}").replace("/", "_") for net in inner_nets]
            for position, net in enumerate(inner_nets):
                if net.casefold() in pins:
                    instance_pins.setdefault((words[0].casefold(), net.casefold()), []).append((len(devices), position))
            devices.append(Device(".".join((words[0], *inner)), inner_model, tuple(nets), PINS.get(inner_model.lower())))
    if not devices:
        raise LinesError(f"{path}: .subckt {cell} holds no device")
    return Schematic(path, name, ports, tuple(devices), instances, instance_pins)


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

@dataclass
class Statement:
    first: int
    last: int
    words: list


@dataclass(frozen=True)
class Finger:
    statement: int
    name: str
    nodes: tuple
    model: str


class Netlist:
    """The statements of one subcircuit in a netlist text, kept with their line spans."""

    def __init__(self, text, cell, source):
        self.source, self.rows = source, text.splitlines()
        statements = []
        for index, row in enumerate(self.rows):
            line = spice.INLINE_COMMENT.sub("", row).rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not statements:
                    raise LinesError(f"{source}:{index + 1}: a continuation line opens the file")
                statements[-1].last = index + 1
                statements[-1].words += line[1:].split()
            else:
                statements.append(Statement(index, index + 1, line.split()))

        starts = [index for index, statement in enumerate(statements)
                  if statement.words[0].lower() == ".subckt" and len(statement.words) > 1 and statement.words[1].casefold() == cell.casefold()]
        if not starts:
            raise LinesError(f"{source}: no .subckt {cell}")
        if len(starts) > 1:
            raise LinesError(f"{source}: .subckt {cell} is defined {len(starts)} times")
        self.head = starts[0]
        self.ends = None
        for index in range(self.head + 1, len(statements)):
            keyword = statements[index].words[0].lower()
            if keyword == ".subckt":
                raise LinesError(f"{source}:{statements[index].first + 1}: .subckt inside .subckt {cell}")
            if keyword == ".ends":
                self.ends = index
                break
        if self.ends is None:
            raise LinesError(f"{source}: .subckt {cell} has no .ends")
        self.statements = statements

        self.ports = []
        for word in statements[self.head].words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            self.ports.append(word)

        self.fingers = []
        for index in range(self.head + 1, self.ends):
            words = statements[index].words
            if words[0][0] in "Xx":
                nodes, model = _instance(words, source, statements[index].first + 1)
                self.fingers.append(Finger(index, words[0], tuple(nodes), model))

        inside = statements[self.head:self.ends]
        self.names = {statement.words[0].casefold() for statement in inside}
        self.words = {word.casefold() for statement in inside for word in statement.words}


# ----------------------------------------------------------------------------
# Matching
# ----------------------------------------------------------------------------

def _orders(model, count):
    identity = list(range(count))
    pair = SWAPS.get(model.lower())
    if pair is None or max(pair) >= count:
        return [identity]
    swapped = list(identity)
    swapped[pair[0]], swapped[pair[1]] = pair[1], pair[0]
    return [identity, swapped]


def _fits(nets, nodes, order):
    return all(wildcard(nodes[order[pin]]) or bare(nodes[order[pin]]).casefold() == net.casefold()
               for pin, net in enumerate(nets))


def _groups(device, fingers):
    """{key: [(finger, order)]} of the extracted X lines that fit a schematic device, keyed by their bare nets."""
    groups = {}
    for finger in fingers:
        if finger.model.casefold() != device.model.casefold() or len(finger.nodes) != len(device.nets):
            continue
        for order in _orders(device.model, len(device.nets)):
            if _fits(device.nets, finger.nodes, order):
                key = tuple(bare(finger.nodes[position]).casefold() for position in order)
                groups.setdefault(key, []).append((finger, order))
    return groups


def match(schematic, index, pin, netlist, terminal):
    """(finger, node position) of every extracted X line that carries one schematic device terminal."""
    device = schematic.devices[index]
    described = f"{device.path} ({device.model} on {' '.join(device.nets)})"
    groups = _groups(device, netlist.fingers)
    if not groups:
        raise LinesError(f"terminal {terminal}: {described} matches no device of {netlist.source}")
    if len(groups) > 1:
        keys = "; ".join(" ".join(key) for key in groups)
        raise LinesError(f"terminal {terminal}: {described} matches {len(groups)} devices of {netlist.source} ({keys})")
    key, fitting = next(iter(groups.items()))

    # Another schematic device that fits the same nets could own these lines.
    for other_index, other in enumerate(schematic.devices):
        if other_index == index or other.model.casefold() != device.model.casefold() or len(other.nets) != len(key):
            continue
        if any(_fits(other.nets, key, order) for order in _orders(other.model, len(other.nets))):
            raise LinesError(f"terminal {terminal}: the devices of {netlist.source} on {' '.join(key)} "
                             f"fit both {device.path} and {other.path}")

    positions = {}
    for finger, order in fitting:
        positions.setdefault(finger, set()).add(order[pin])
    carried = []
    for finger, places in positions.items():
        if len(places) > 1:
            raise LinesError(f"terminal {terminal}: {finger.name} of {netlist.source} fits {device.path} either way round")
        carried.append((finger, places.pop()))
    return carried


# ----------------------------------------------------------------------------
# Insertion
# ----------------------------------------------------------------------------

def _places(terminal, schematic, netlist, ports, cell):
    """(statement, word position, node, description, schematic device index) of each extracted terminal that a
    terminal stands for; the index is None for a port of the cell."""
    found = schematic.resolve(terminal)
    if isinstance(found, str):
        if found.casefold() not in ports:
            raise LinesError(f"terminal {terminal} is no port of .subckt {cell} in {netlist.source}")
        position = ports[found.casefold()]
        return [(netlist.head, 2 + position, netlist.ports[position], f"the port {found}", None)]

    places = []
    for index, pin in found:
        device = schematic.devices[index]
        pin_name = device.pins[pin] if device.pins else str(pin + 1)
        for finger, node in match(schematic, index, pin, netlist, terminal):
            places.append((finger.statement, 1 + node, finger.nodes[node], f"{finger.name} pin {pin_name} of {device.path}",
                           index))
    return places


def _returns(targets, schematic, terminal):
    """{target: the node that its inductor returns to} for the targets of one terminal.

    A terminal that reaches several devices of a cell joins their pins at
    one node, as the cell's metal joins them, and that node returns to the
    one node of the pins that are not a capacitor's. The few ohms of a MIM
    contact would otherwise sit in series with the coil beside it."""
    devices = {index for *_, index in targets}
    if len(devices) < 2:
        return {target: target[2] for target in targets}
    through = {target[2].casefold(): target[2] for target in targets
               if schematic.devices[target[4]].model.casefold() not in CONTACTS}
    if len(through) != 1:
        nodes = ", ".join(sorted(through.values())) or "none"
        raise LinesError(f"terminal {terminal} joins {len(devices)} devices whose pins other than a capacitor's lie on "
                         f"{len(through)} nodes ({nodes}), so its inductor has no one node to return to")
    node = next(iter(through.values()))
    return {target: node for target in targets}


def order(lines, schematic):
    """The lines in the order of insertion: every line on a port, of the cell or of an instance, before any lead
    inside an instance, each group in the order of the file."""
    inner = [any(schematic.inside(terminal) for terminal in line.terminals) for line in lines]
    return [line for line, inside in zip(lines, inner) if not inside] + [line for line, inside in zip(lines, inner) if inside]


def insert(netlist_text, lines, schematic, leave_out=(), source="netlist"):
    """The netlist text with an inductor in series with every terminal of each line, placed as drawn."""
    skipped = {name.casefold() for name in leave_out}
    unknown = sorted(skipped - {line.name.casefold() for line in lines.entries})
    if unknown:
        raise LinesError(f"{lines.path}: no line {', '.join(unknown)} to leave out")
    netlist = Netlist(netlist_text, lines.cell, source)
    ports = {port.casefold(): position for position, port in enumerate(netlist.ports)}

    # A terminal that two lines reach is moved by each in turn, so their
    # inductors come in series, ports first and then in the order of the file.
    changed, created, inductors = {}, set(), []
    count = 0
    for line in order([line for line in lines.entries if line.name.casefold() not in skipped], schematic):
        where = f"{lines.path}: line {line.name}"

        # Terminals to move, each as (statement, word position, present node) with the node it returns to
        targets, claimed = {}, {}
        for terminal in line.terminals:
            try:
                places = _places(terminal, schematic, netlist, ports, lines.cell)
            except LinesError as error:
                raise LinesError(f"{where}: {error}") from None
            found = []
            for statement, position, _, what, index in places:
                if (statement, position) in claimed:
                    raise LinesError(f"{where}: terminals {claimed[statement, position]} and {terminal} both reach {what}")
                claimed[statement, position] = terminal
                words = changed.get(statement, netlist.statements[statement].words)
                found.append((statement, position, words[position], what, index))
            try:
                targets.update(_returns(found, schematic, terminal))
            except LinesError as error:
                raise LinesError(f"{where}: {error}") from None

        # One new node and inductor for each node returned to; pieces that
        # meet only in the extracted wiring each take the line times their count
        olds = {}
        for node in targets.values():
            olds.setdefault(node.casefold(), node)
        value = len(olds) * line.inductance_ph
        for number, old in enumerate(olds.values(), 1):
            count += 1
            new = f"{old}__line{count}"
            inductor = f"Lline_{line.name}_{number}"
            if new.casefold() in netlist.words or new.casefold() in created:
                raise LinesError(f"{source}: the node {new} for line {line.name} of {lines.path} is in the netlist already")
            if inductor.casefold() in netlist.names or inductor.casefold() in created:
                raise LinesError(f"{source}: the element {inductor} for line {line.name} of {lines.path} is in the netlist already")
            created |= {new.casefold(), inductor.casefold()}
            for (statement, position, *_), node in targets.items():
                if node.casefold() == old.casefold():
                    changed.setdefault(statement, list(netlist.statements[statement].words))[position] = new
            inductors.append(f"{inductor} {new} {old} {value:.7g}p")

    rows = list(netlist.rows)
    for statement, words in changed.items():
        span = netlist.statements[statement]
        rows[span.first] = " ".join(words)
        for row in range(span.first + 1, span.last):
            rows[row] = None
    ends = netlist.statements[netlist.ends].first
    if inductors:
        rows[ends] = "\n".join([f"* lines of {lines.path}", *inductors, rows[ends]])
    return "\n".join(row for row in rows if row is not None) + "\n"


# ----------------------------------------------------------------------------
# Bench deck
# ----------------------------------------------------------------------------

def flat_nodes(text, cell):
    """xa.xb.n of the schematic is xa.xb_n in the extracted cell, as signoff rewrites it."""
    for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}(?!\S)", text):
        text = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                      lambda found: found[1] + found[2].replace(".", "_"), text)
    return text


def _without_vdd(row):
    row = re.sub(r"""(?i)(?<![\w.])vdd\s*=\s*(\{[^}]*\}|'[^']*'|"[^"]*"|\S+)""", "", row)
    return row if len(row.split()) > 1 else None


def deck(deck_text, header, netlist, cell=CELL, source="deck"):
    """One deck of the bench around the header and the netlist with its lines."""
    rows = deck_text.splitlines()
    if not rows or not rows[0].strip():
        raise LinesError(f"{source}: no title line")

    # Statements, continuations joined outside .control
    statements, control = [], False
    for number, row in enumerate(rows[1:], 2):
        keyword = (row.split() or [""])[0].lower()
        if control:
            statements.append((number, row, True))
            control = keyword != ".endc"
            continue
        if row.startswith("+"):
            earlier = [index for index, (_, text, inside) in enumerate(statements)
                       if not inside and text.strip() and not text.lstrip().startswith("*")]
            if not earlier:
                raise LinesError(f"{source}:{number}: a continuation line follows no statement")
            first, text, _ = statements[earlier[-1]]
            statements[earlier[-1]] = (first, f"{text} {row[1:].strip()}", False)
            continue
        statements.append((number, row, False))
        control = keyword == ".control"
    if control:
        raise LinesError(f"{source}: .control has no .endc")

    # The header brings models, temperature and vdd, and the netlist the
    # cells, so the deck's own are dropped.
    kept, subcircuit = [], None
    for number, row, inside in statements:
        words = row.split()
        keyword = words[0].lower() if words else ""
        if inside:
            kept.append(row)
        elif not words or row.lstrip().startswith("*"):
            if subcircuit is None:
                kept.append(row)
        elif subcircuit is not None:
            if keyword == ".subckt":
                raise LinesError(f"{source}:{number}: .subckt inside .subckt {subcircuit}")
            if keyword == ".ends":
                subcircuit = None
        elif keyword == ".subckt":
            subcircuit = words[1] if len(words) > 1 else "without a name"
        elif keyword == ".end":
            break
        elif keyword == ".param":
            row = _without_vdd(row)
            if row is not None:
                kept.append(row)
        elif keyword not in (".lib", ".include", ".inc", ".temp"):
            kept.append(row)
    if subcircuit is not None:
        raise LinesError(f"{source}: .subckt {subcircuit} has no .ends")

    body = flat_nodes("\n".join(kept), cell)
    return "\n".join([rows[0], f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"',
                      body, ".end"]) + "\n"


# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    values: tuple
    withheld: str | None
    log: Path


def spiceinit(folder, environment):
    """signoff's start-up file where it gives one, else the kit's, with one thread."""
    # ngspice 45 reads a .spiceinit in the run folder instead of the one in
    # SPICE_USERINIT_DIR, so signoff's is copied rather than left in place.
    given = environment.get("SPICE_USERINIT_DIR")
    if given and (Path(given) / ".spiceinit").is_file():
        text = read_text(Path(given) / ".spiceinit")
        extra = ["set num_threads=1"]
    else:
        root = environment.get("PDK_ROOT")
        if not root:
            raise LinesError(f"PDK_ROOT is not set, so {folder}/.spiceinit cannot load the kit")
        text = read_text(Path(root) / ngspice.KIT / "libs.tech" / "ngspice" / ".spiceinit")
        extra = ["set num_threads=1", "set rndseed=1"]
    (folder / ".spiceinit").write_text("\n".join([text.rstrip("\n"), *extra]) + "\n")


def simulate(path, environment):
    """The output of one batch run of a deck in its own folder."""
    path = Path(path)
    folder, log = path.parent, path.with_suffix(".log")
    spiceinit(folder, environment)
    binary = shutil.which("ngspice", path=environment.get("PATH"))
    if binary is None:
        raise LinesError(f"{path}: ngspice is not on PATH")
    env = dict(environment, PDK=ngspice.KIT, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([binary, "-b", path.name], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LinesError(f"{path}: ngspice ran past {TIMEOUT_S} s") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise LinesError(f"{path}: ngspice exit status {done.returncode} (see {log})")
    try:
        ngspice.check_output(output, log)
    except ngspice.NgspiceError as error:
        raise LinesError(f"{path}: {error}") from None
    for row in output.splitlines():
        if FAILED.search(row) and not row.startswith("Circuit:"):
            raise LinesError(f"{path}: ngspice reported {row.strip()!r} (see {log})")
    return output


def figures(output, deck_text, path, log):
    """(name, value) of every figure that the deck echoes, in the order printed."""
    names = list(dict.fromkeys(ECHOED.findall(deck_text)))
    if not names:
        raise LinesError(f"{path}: the deck echoes no figure")
    printed = {}
    for row in output.splitlines():
        found = PRINTED.match(row)
        if not found or found[1] not in names:
            continue
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise LinesError(f"{path}: figure line {row.strip()!r} does not parse (see {log})") from None
        if not math.isfinite(value):
            raise LinesError(f"{path}: figure {name} is {text} (see {log})")
        if name in printed:
            raise LinesError(f"{path}: figure {name} is printed twice (see {log})")
        printed[name] = text

    withheld = WITHHELD.search(output)
    if withheld:
        return Result(tuple(printed.items()), withheld[1], log)
    missing = [name for name in names if name not in printed]
    if missing:
        raise LinesError(f"{path}: ngspice printed no {', '.join(missing)} (see {log})")
    return Result(tuple(printed.items()), None, log)


def bench(deck_path, lines_path, schematic_path, environment=None, leave_out=()):
    """Run a testbench on the netlist that signoff gives, with the lines inserted."""
    environment = dict(os.environ if environment is None else environment)
    deck_text, path = prepare(deck_path, lines_path, schematic_path, environment, leave_out)
    output = simulate(path, environment)
    return figures(output, deck_text, path, path.with_suffix(".log"))


def waveform_run(deck_path, lines_path, schematic_path, environment):
    """Run folder of a deck that writes its waveform there; figures withheld by the deck fail."""
    _, path = prepare(deck_path, lines_path, schematic_path, environment)
    output = simulate(path, environment)
    withheld = WITHHELD.search(output)
    if withheld:
        raise LinesError(f"{withheld[1]} (see {path.with_suffix('.log')})")
    return path.parent


def run_folder(folder, mark, owner):
    """A folder emptied for a run of owner, which refuses a folder that another tool has filled."""
    folder = Path(folder)
    if folder.exists():
        if any(folder.iterdir()) and not (folder / mark).is_file():
            raise LinesError(f"run folder {folder} holds files of something other than {owner}")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / mark).write_text(f"run folder of {owner}, emptied by each run\n")
    return folder


def own_environment(folder, netlist, corner, temp, model):
    """The environment that signoff would give a bench, for a run of the project's own in folder.

    The kit's start-up file is taken, as a folder given from outside may lack the model path."""
    header = Path(folder) / "header.spice"
    header.write_text(ngspice.header(corner, temp) + ".options klu\n" + f'.include "{Path(model).resolve()}"\n')
    environment = {key: value for key, value in os.environ.items()
                   if key != "SPICE_USERINIT_DIR" and not key.startswith("SIGNOFF_")}
    return environment | {"SIGNOFF_NETLIST": str(Path(netlist).resolve()), "SIGNOFF_HEADER": str(header),
                          "SIGNOFF_DIR": str(Path(folder).resolve())}


def prepare(deck_path, lines_path, schematic_path, environment, leave_out=()):
    """(deck text, path of the deck written) of a testbench on signoff's netlist with the lines inserted."""
    given = {}
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        if not environment.get(key):
            raise LinesError(f"{deck_path}: {key} is not set, so the bench runs only under signoff")
        given[key] = Path(environment[key])
    folder, header, netlist = given["SIGNOFF_DIR"], given["SIGNOFF_HEADER"], given["SIGNOFF_NETLIST"]
    if not folder.is_dir():
        raise LinesError(f"{folder}: run folder does not exist")
    if not header.is_file():
        raise LinesError(f"{header}: header does not exist")

    lines = read(lines_path)
    schematic = flatten(schematic_path, lines.cell)
    copy = folder / f"{lines.cell}_lines.spice"
    copy.write_text(insert(read_text(netlist, "netlist"), lines, schematic, leave_out, netlist))

    deck_path = Path(deck_path)
    deck_text = read_text(deck_path, "deck")
    path = folder / f"{deck_path.stem}_lines.spice"
    path.write_text(deck(deck_text, header, copy, lines.cell, deck_path))
    return deck_text, path
