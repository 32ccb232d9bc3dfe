# ============================================================================
# parasitics.py    drawn layout terms of the switch network
# ============================================================================
# Reads the own extraction of the whole switch and its lines file and gives
# every layout term of the sizing network with its drawn value:
#   - the inductance of each line, lead and ground path (the lines file);
#   - the wiring resistance on each side of each device, from its fingers to
#     the TopMetal2 of its RF net or the TopMetal1 of VSS, by the extracted
#     resistor network with every finger terminal of that side joined;
#   - the capacitance that the wiring adds across each device, the sum of the
#     extracted capacitors between its two nets;
#   - the wiring capacitance of each RF net, the sum of the extracted
#     capacitors from it to every net other than the RF nets;
#   - the VDD wiring of the isolbox rings, the extracted VDD resistor network
#     reduced exactly onto the five rings and the VDD pin;
#   - the wiring capacitance of each device's body and gate nets, to each RF
#     net, to the quiet nets, between the two and to the other devices.

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bonpole import lines as lines_file, spice, tomlfile

CELL      = "tr_switch"
RF_NETS   = ("ANT", "TX", "RX", "rx_mid")
GROUND    = "VSS"
SUPPLY    = "VDD"
# The device of each role, by the body net that the top cell labels
BODIES    = {"tx_series": "XTS_body", "tx_shunt": "XTH_body", "rx_series": "XRS_body",
             "rx_shunt1": "XRH1_body", "rx_shunt2": "XRH2_body"}
# The nets on the two sides of each device, drain side first
NODE_NETS = {"tx_shunt": "TX", "rx_shunt1": "rx_mid", "rx_shunt2": "RX"}
SIDES     = {"tx_series": ("ANT", "TX"), "tx_shunt": ("TX", GROUND), "rx_series": ("ANT", "rx_mid"),
             "rx_shunt1": ("rx_mid", GROUND), "rx_shunt2": ("RX", GROUND)}
# The metal that each net's terminals are referred to
REFERENCE = {**{net: "TopMetal2" for net in RF_NETS}, GROUND: "TopMetal1"}
MOS       = ("sg13_lv_nmos",)
RING      = "isolbox"
TOLERANCE = 0.05
# The figures of each [[internal]] entry, by RF net and summed
BY_NET    = ("body_ff", "gate_ff")
SUMS      = ("body_ground_ff", "gate_ground_ff", "body_gate_ff", "other_ff")


class ParasiticsError(ValueError):
    pass


def base(node):
    return node.split(".")[0].lstrip("\\")


@dataclass(frozen=True)
class Extraction:
    resistors: dict       # {net: [(node, node, ohm)]}
    capacitors: list      # [(net, net, farad)]
    fingers: dict         # {body net: [(drain node, source node)]}
    coils: list           # [(la node, lb node)] of every inductor2
    rings: dict = field(default_factory=dict)   # {body net: VDD node of its isolbox}
    gates: dict = field(default_factory=dict)   # {body net: [gate node of each finger]}


def read_extraction(path, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path} is missing; run make first")
    statements = spice.logical_lines(path.read_text(), str(path), ParasiticsError)
    inside, found = False, False
    resistors, capacitors, fingers, coils, rings, gates = {}, [], {}, [], {}, {}
    for number, line in statements:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head[0] in "rc" and not head.startswith("rfloat"):
            value = spice.number(words[3]) if len(words) > 3 else None
            if value is None or value <= 0:
                raise ParasiticsError(f"{path}:{number}: '{line[:80]}' has no positive value")
            if head[0] == "r":
                net = base(words[1])
                if base(words[2]) != net:
                    raise ParasiticsError(f"{path}:{number}: a resistor joins {net} and {base(words[2])}")
                resistors.setdefault(net, []).append((words[1].lstrip("\\"), words[2].lstrip("\\"), value))
            else:
                capacitors.append((base(words[1]), base(words[2]), value))
        elif head[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes and nodes[-1].lower() in MOS:
                if len(nodes) != 5:
                    raise ParasiticsError(f"{path}:{number}: '{line[:80]}' is no four-terminal MOS")
                fingers.setdefault(base(nodes[3]), []).append((nodes[0].lstrip("\\"), nodes[2].lstrip("\\")))
                gates.setdefault(base(nodes[3]), []).append(nodes[1].lstrip("\\"))
            elif nodes and nodes[-1].lower() == "inductor2":
                if len(nodes) != 4:
                    raise ParasiticsError(f"{path}:{number}: '{line[:80]}' is no three-terminal inductor2")
                coils.append((nodes[0].lstrip("\\"), nodes[1].lstrip("\\")))
            elif nodes and nodes[-1].lower() == RING:
                if len(nodes) != 4:
                    raise ParasiticsError(f"{path}:{number}: '{line[:80]}' is no three-terminal {RING}")
                body = base(nodes[0])
                if body in rings:
                    raise ParasiticsError(f"{path}:{number}: a second {RING} on {body}")
                rings[body] = nodes[1].lstrip("\\")
    if not found:
        raise ParasiticsError(f"{path} holds no .subckt {cell}")
    return Extraction(resistors, capacitors, fingers, coils, rings, gates)


def resistance(network, terminals, reference, where):
    """Ohm from a set of joined terminals to a set of joined reference nodes, through a resistor network."""
    terminals, reference = set(terminals), set(reference)
    if not terminals or not reference:
        raise ParasiticsError(f"{where}: {'no terminals' if not terminals else 'no reference node'} in its network")
    if terminals & reference:
        raise ParasiticsError(f"{where}: a terminal is a reference node")

    def key(node):
        return "A" if node in terminals else "B" if node in reference else node

    names = sorted({key(node) for a, b, _ in network for node in (a, b)})
    if "A" not in names or "B" not in names:
        raise ParasiticsError(f"{where}: the terminals or the reference nodes lie outside its resistor network")
    index = {name: number for number, name in enumerate(names)}
    matrix = np.zeros((len(names), len(names)))
    for a, b, ohm in network:
        i, j = index[key(a)], index[key(b)]
        if i != j:
            g = 1 / ohm
            matrix[i, i] += g
            matrix[j, j] += g
            matrix[i, j] -= g
            matrix[j, i] -= g
    keep = [number for name, number in index.items() if name != "B"]
    current = np.zeros(len(keep))
    current[keep.index(index["A"])] = 1.0
    reduced = matrix[np.ix_(keep, keep)]
    try:
        volts = np.linalg.solve(reduced, current)
    except np.linalg.LinAlgError:
        raise ParasiticsError(f"{where}: the terminals do not reach the reference nodes") from None
    ohm = float(volts[keep.index(index["A"])])
    if not math.isfinite(ohm) or ohm <= 0 or np.abs(reduced @ volts - current).max() > 1e-6:
        raise ParasiticsError(f"{where}: the terminals do not reach the reference nodes")
    return ohm


def side_resistance(extraction, role, side):
    net = SIDES[role][side]
    body = BODIES[role]
    fingers = extraction.fingers.get(body)
    if not fingers:
        raise ParasiticsError(f"the extraction holds no device on {body} ({role})")
    terminals = {node for pair in fingers for node in pair if base(node) == net}
    network = extraction.resistors.get(net, [])
    reference = {node for a, b, _ in network for node in (a, b) if node.rpartition(".")[2] == REFERENCE[net]}
    return resistance(network, terminals, reference, f"{role} on {net}")


def island(network, node, metal):
    """The nodes joined to a node through resistors between nodes of one metal."""
    found, grown = {node}, True
    while grown:
        grown = False
        for a, b, _ in network:
            if (a in found) != (b in found) and a.rpartition(".")[2] == metal and b.rpartition(".")[2] == metal:
                found |= {a, b}
                grown = True
    return found


def coil_resistance(extraction, role):
    """Ohm from each terminal of a shunt's coil to the rest of its net's reference metal, both sides summed.

    A coil terminal sits on a piece of its lead; what lies between that piece
    and the rest of the net (cuts down to the lead and back up) is in series
    with the coil."""
    net = NODE_NETS[role]
    found = [pair for pair in extraction.coils if {base(node) for node in pair} == {net, GROUND}]
    if len(found) != 1:
        raise ParasiticsError(f"the extraction holds {len(found)} coils between {net} and {GROUND}, not one")
    total = 0.0
    for node in found[0]:
        owner = base(node)
        network = extraction.resistors.get(owner, [])
        metal = node.rpartition(".")[2]
        piece = island(network, node, metal)
        reference = {other for a, b, _ in network for other in (a, b)
                     if other.rpartition(".")[2] == REFERENCE[owner] and other not in piece}
        total += resistance(network, piece, reference, f"the coil of {role} on {owner}")
    return total


def groups(network):
    """{node: a representative node of its connected piece} of a resistor network."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, _ in network:
        parent[root(a)] = root(b)
    return {node: root(node) for node in parent}


def mesh(network, kept, where):
    """Exact reduction of a resistor network onto the kept nodes, as {(a, b): ohm} of the resistors among them.

    A pair with no path but through another kept node has no entry."""
    kept = list(kept)
    piece = groups(network)
    for node in kept:
        if node not in piece:
            raise ParasiticsError(f"{where}: {node} is no node of its resistor network")
    if len(set(kept)) != len(kept):
        raise ParasiticsError(f"{where}: a node is kept twice")

    # Only the pieces that hold a kept node, so that the inner block is not singular
    wanted = {piece[node] for node in kept}
    inner = sorted({node for node, owner in piece.items() if owner in wanted} - set(kept))
    index = {node: number for number, node in enumerate(kept + inner)}
    matrix = np.zeros((len(index), len(index)))
    for a, b, ohm in network:
        if a in index and a != b:
            i, j = index[a], index[b]
            g = 1 / ohm
            matrix[i, i] += g
            matrix[j, j] += g
            matrix[i, j] -= g
            matrix[j, i] -= g

    # Kron reduction
    count = len(kept)
    reduced = matrix[:count, :count]
    if inner:
        try:
            reduced = reduced - matrix[:count, count:] @ np.linalg.solve(matrix[count:, count:], matrix[count:, :count])
        except np.linalg.LinAlgError:
            raise ParasiticsError(f"{where}: its resistor network cannot be reduced") from None

    # Round-off leaves about 1e-11 of the diagonal where no path exists, so smaller couplings are taken as none.
    found = {}
    for i in range(count):
        for j in range(i + 1, count):
            g = -reduced[i, j]
            scale = max(abs(reduced[i, i]), abs(reduced[j, j]))
            if not math.isfinite(g):
                raise ParasiticsError(f"{where}: its resistor network cannot be reduced")
            if g < -1e-9 * scale:
                raise ParasiticsError(f"{where}: {kept[i]} and {kept[j]} have a positive mutual conductance")
            if g > 1e-9 * scale:
                found[kept[i], kept[j]] = float(1 / g)
    return found


def supply(extraction, roles=tuple(SIDES)):
    """The ring entries and ring link entries of the VDD wiring of the given roles, in ohm.

    pin_ohm is the resistance from a ring straight to the VDD pin, and the ring
    links are the resistances between rings, in the reduced network. alone_ohm
    is the resistance from a ring to the pin with the other rings left open."""
    roles = sorted(roles, key=list(SIDES).index)
    network = extraction.resistors.get(SUPPLY, [])
    nodes = {}
    for role in roles:
        node = extraction.rings.get(BODIES[role])
        if node is None:
            raise ParasiticsError(f"the extraction holds no {RING} on {BODIES[role]} ({role})")
        nodes[role] = node

    # Reach of the pin
    piece = groups(network)
    if SUPPLY not in piece:
        raise ParasiticsError(f"the {SUPPLY} pin is no node of the {SUPPLY} resistor network")
    for role, node in nodes.items():
        if node not in piece:
            raise ParasiticsError(f"the ring node {node} of {role} is no node of the {SUPPLY} resistor network")
        if piece[node] != piece[SUPPLY]:
            raise ParasiticsError(f"the ring node {node} of {role} does not reach the {SUPPLY} pin")
    if len(set(nodes.values())) != len(nodes):
        raise ParasiticsError(f"two rings share one {SUPPLY} node")
    reached = [(a, b, ohm) for a, b, ohm in network if piece[a] == piece[SUPPLY]]

    # Complete graph of the rings and the pin
    graph = mesh(reached, [*nodes.values(), SUPPLY], f"the {SUPPLY} wiring of the rings")
    rings = []
    for role, node in nodes.items():
        if (node, SUPPLY) not in graph:
            raise ParasiticsError(f"the ring node {node} of {role} reaches the {SUPPLY} pin only through another ring")
        rings.append({"role": role, "node": node, "pin_ohm": graph[node, SUPPLY],
                      "alone_ohm": resistance(reached, {node}, {SUPPLY}, f"the ring of {role}")})
    links = []
    for number, first in enumerate(roles):
        for second in roles[number + 1:]:
            ohm = graph.get((nodes[first], nodes[second]))
            if ohm is not None:
                links.append({"first": first, "second": second, "ohm": ohm})
    return rings, links


def coupling_f(extraction, first, second):
    pair = {first, second}
    return sum(farad for a, b, farad in extraction.capacitors if {a, b} == pair)


def net_capacitance_f(extraction, net):
    """Wiring capacitance of an RF net to every net but the RF nets."""
    return sum(farad for a, b, farad in extraction.capacitors
               if (a == net) != (b == net) and (b if a == net else a) not in RF_NETS)


def capacitance_f(extraction, net, wanted):
    """Capacitance from a net to every other net that wanted accepts."""
    return sum(farad for a, b, farad in extraction.capacitors
               if (a == net) != (b == net) and wanted(b if a == net else a))


def gate_nets(extraction, roles=tuple(SIDES)):
    """{role: the one gate net of its fingers}."""
    found = {}
    for role in roles:
        body = BODIES[role]
        fingers = extraction.fingers.get(body)
        if not fingers:
            raise ParasiticsError(f"the extraction holds no device on {body} ({role})")
        pins = extraction.gates.get(body, [])
        if len(pins) != len(fingers):
            raise ParasiticsError(f"only {len(pins)} of the {len(fingers)} fingers of {role} have a gate pin")
        nets = sorted({base(pin) for pin in pins})
        if len(nets) != 1:
            raise ParasiticsError(f"the fingers of {role} sit on the gate nets {', '.join(nets)}, not on one")
        net = nets[0]
        if net in RF_NETS or net in (GROUND, SUPPLY) or net in BODIES.values():
            raise ParasiticsError(f"the gate of {role} is on {net}, not on a gate net of its own")
        for other, taken in found.items():
            if taken == net:
                raise ParasiticsError(f"{other} and {role} share the gate net {net}")
        found[role] = net
    return found


def internal(extraction, roles=tuple(SIDES)):
    """The [[internal]] entries of the given roles, in fF.

    The body and gate nets sit behind their bias resistors and follow the
    device, so their capacitance is split off from the quiet nets. The quiet
    nets are every net but the RF nets, the five body nets and the gate nets
    of the given roles."""
    roles = sorted(roles, key=list(SIDES).index)
    gates = gate_nets(extraction, roles)
    inner = set(BODIES.values()) | set(gates.values())

    def quiet(net):
        return net not in RF_NETS and net not in inner

    def ff(farad):
        return round(farad * 1e15, 6)

    entries = []
    for role in roles:
        body, gate = BODIES[role], gates[role]
        others = inner - {body, gate}
        entries.append({
            "role": role,
            "body_net": body,
            "gate_net": gate,
            "body_ff": {net: ff(coupling_f(extraction, body, net)) for net in RF_NETS},
            "gate_ff": {net: ff(coupling_f(extraction, gate, net)) for net in RF_NETS},
            "body_ground_ff": ff(capacitance_f(extraction, body, quiet)),
            "gate_ground_ff": ff(capacitance_f(extraction, gate, quiet)),
            "body_gate_ff": ff(coupling_f(extraction, body, gate)),
            "other_ff": ff(sum(capacitance_f(extraction, net, lambda name: name in others) for net in (body, gate))),
        })
    return entries


def measure(extracted, lines_path, cell=CELL):
    extraction = read_extraction(extracted, cell)
    table = lines_file.read(lines_path)
    if table.cell != cell:
        raise ParasiticsError(f"{lines_path} is the lines file of {table.cell}, not {cell}")
    devices = []
    for role, (drain, source) in SIDES.items():
        devices.append({
            "role": role,
            "fingers": len(extraction.fingers.get(BODIES[role], [])),
            "drain_net": drain,
            "source_net": source,
            "drain_ohm": round(side_resistance(extraction, role, 0), 6),
            "source_ohm": round(side_resistance(extraction, role, 1), 6),
            "coupling_ff": round(coupling_f(extraction, drain, source) * 1e15, 6) if GROUND not in (drain, source) else 0.0,
        })
    nets = [{"net": net, "wiring_ff": round(net_capacitance_f(extraction, net) * 1e15, 6)} for net in RF_NETS]
    internals = internal(extraction)
    resonators = [{"role": role, "coil_ohm": round(coil_resistance(extraction, role), 6)} for role in NODE_NETS]
    rings, links = supply(extraction)
    rings = [{**ring, "pin_ohm": round(ring["pin_ohm"], 6), "alone_ohm": round(ring["alone_ohm"], 6)} for ring in rings]
    links = [{**link, "ohm": round(link["ohm"], 6)} for link in links]
    inductances = [{"name": entry.name, "kind": entry.kind, "metal": entry.metal, "terminals": list(entry.terminals),
                    "length_um": entry.length_um, "width_um": entry.width_um, "inductance_ph": entry.inductance_ph}
                   for entry in table.entries]
    return {"ring_links": len(links), "device": devices, "resonator": resonators, "net": nets, "internal": internals,
            "ring": rings, "ring_link": links, "line": inductances}


def write(path, table, extracted, lines_path):
    tomlfile.write(path, table, f"# parasitics.toml    generated by bonpole parasitics from {extracted} and {lines_path}; do not edit")


# ----------------------------------------------------------------------------
# Reading and comparing
# ----------------------------------------------------------------------------

def terms(table):
    """{term name: value} of every figure of a parasitics table."""
    found = {}
    for entry in table.get("device", []):
        for key in ("fingers", "drain_ohm", "source_ohm", "coupling_ff"):
            found[f"device.{entry.get('role')}.{key}"] = entry.get(key)
    for entry in table.get("resonator", []):
        found[f"resonator.{entry.get('role')}.coil_ohm"] = entry.get("coil_ohm")
    for entry in table.get("net", []):
        found[f"net.{entry.get('net')}.wiring_ff"] = entry.get("wiring_ff")
    for entry in table.get("internal", []):
        role = entry.get("role")
        for key in BY_NET:
            if isinstance(entry.get(key), dict):
                for net, value in entry[key].items():
                    found[f"internal.{role}.{key}.{net}"] = value
        for key in SUMS:
            if key in entry:
                found[f"internal.{role}.{key}"] = entry[key]
    for entry in table.get("ring", []):
        for key in ("pin_ohm", "alone_ohm"):
            found[f"ring.{entry.get('role')}.{key}"] = entry.get(key)
    for entry in table.get("ring_link", []):
        found[f"ring_link.{entry.get('first')}.{entry.get('second')}.ohm"] = entry.get("ohm")
    for entry in table.get("line", []):
        found[f"line.{entry.get('name')}.inductance_ph"] = entry.get("inductance_ph")
    return found


def read(path):
    table = tomlfile.read(path, ParasiticsError)
    found = terms(table)
    expected = {f"device.{role}.{key}" for role in SIDES for key in ("fingers", "drain_ohm", "source_ohm", "coupling_ff")}
    expected |= {f"net.{net}.wiring_ff" for net in RF_NETS}
    expected |= {f"resonator.{role}.coil_ohm" for role in NODE_NETS}
    expected |= {f"ring.{role}.{key}" for role in SIDES for key in ("pin_ohm", "alone_ohm")}
    expected |= {f"internal.{role}.{key}.{net}" for role in SIDES for key in BY_NET for net in RF_NETS}
    expected |= {f"internal.{role}.{key}" for role in SIDES for key in SUMS}
    missing = sorted(expected - set(found))
    if missing:
        raise ParasiticsError(f"{path} lacks {', '.join(missing)}")
    if not any(name.startswith("line.") for name in found):
        raise ParasiticsError(f"{path} holds no line inductance")
    for name, value in found.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ParasiticsError(f"{path}: {name} must be a number of at least 0, not {value!r}")

    # Rings and their links
    roles = list(SIDES)
    found_roles = [entry.get("role") for entry in table["ring"]]
    if len(found_roles) != len(roles) or set(found_roles) != set(roles):
        raise ParasiticsError(f"{path} must hold one ring of each of {', '.join(roles)}")
    pairs = [(entry.get("first"), entry.get("second")) for entry in table.get("ring_link", [])]
    for first, second in pairs:
        if first not in roles or second not in roles or roles.index(first) >= roles.index(second):
            raise ParasiticsError(f"{path}: the ring link {first} to {second} is not a pair of roles in the order {', '.join(roles)}")
    if len(set(pairs)) != len(pairs):
        raise ParasiticsError(f"{path} holds a ring link twice")
    # A pair with no path of its own has no link, so the count is written apart and a lost link is caught
    count = table.get("ring_links")
    if isinstance(count, bool) or not isinstance(count, int) or count != len(pairs):
        raise ParasiticsError(f"{path} holds {len(pairs)} ring links where ring_links says {count!r}")
    for name, value in found.items():
        if name.startswith("ring") and value <= 0:
            raise ParasiticsError(f"{path}: {name} must be above 0, not {value!r}")

    # Body and gate wiring
    found_roles = [entry.get("role") for entry in table["internal"]]
    if len(found_roles) != len(roles) or set(found_roles) != set(roles):
        raise ParasiticsError(f"{path} must hold one internal entry of each of {', '.join(roles)}")
    for entry in table["internal"]:
        role = entry["role"]
        if entry.get("body_net") != BODIES[role]:
            raise ParasiticsError(f"{path}: the body net of {role} must be {BODIES[role]}, not {entry.get('body_net')!r}")
        if not isinstance(entry.get("gate_net"), str) or not entry["gate_net"]:
            raise ParasiticsError(f"{path}: {role} names no gate net")
        for key in BY_NET:
            extra = sorted(set(entry[key]) - set(RF_NETS))
            if extra:
                raise ParasiticsError(f"{path}: {key} of {role} holds {', '.join(extra)}, which is no RF net")
    return table


def differences(committed, fresh, tolerance=TOLERANCE):
    """Every term that is missing from one side or differs by more than the tolerance, relative to the committed value."""
    old, new = terms(committed), terms(fresh)
    found = []
    for name in sorted(set(old) | set(new)):
        if name not in old or name not in new:
            found.append(f"{name} is only in the {'fresh' if name not in old else 'committed'} parasitics")
            continue
        a, b = float(old[name]), float(new[name])
        scale = abs(a) if a else abs(b)
        if scale and abs(b - a) > tolerance * scale:
            found.append(f"{name}: {b:.6g} against the committed {a:.6g} ({(b - a) / scale:+.2%})")
    return found
