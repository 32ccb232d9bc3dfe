# ============================================================================
# test_tank_loops.py    resonator leads of the built switch placed as drawn
# ============================================================================

from pathlib import Path

import pytest

from bonpole import lines

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extract/tr_switch.spice"
LINES     = ROOT / "build/extract/tr_switch.lines.toml"
SCHEMATIC = ROOT / "build/netlist/tr_switch.spice"
CASES     = ROOT / "tests/cases/lines"
SHUNTS    = {"tx_shunt": "XQT", "rx_shunt1": "XQR1", "rx_shunt2": "XQR2"}
INSIDE    = ("coil", "cap")              # leads of the tank's own loop
OUTSIDE   = ("p_lead", "ports")          # from the joined P side out to the coil pin's node


class LoopError(AssertionError):
    pass


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

class Elements:
    """Every element of the cell with its nodes, and the elements on each node."""

    def __init__(self, text, source):
        netlist = lines.Netlist(text, lines.CELL, source)
        self.nodes, self.values, self.on = {}, {}, {}
        for statement in netlist.statements[netlist.head + 1:netlist.ends]:
            words = statement.words
            if words[0][0] in "Xx":
                nodes = [word for word in words[1:] if "=" not in word][:-1]
            else:
                nodes = words[1:3]
                self.values[words[0]] = words[3] if len(words) > 3 else ""
            self.nodes[words[0]] = nodes
            for node in nodes:
                self.on.setdefault(node, []).append(words[0])

    def henry(self, name):
        text = self.values.get(name, "")
        if not text.endswith("p"):
            raise LoopError(f"{name} has the value {text!r}, not picohenry")
        return float(text[:-1]) * 1e-12


def device_nodes(schematic, netlist, path):
    """(name, nodes) of the one extracted X line of a schematic device."""
    index = next((number for number, device in enumerate(schematic.devices) if device.path == path), None)
    if index is None:
        raise LoopError(f"{schematic.path} has no device {path}")
    fingers = lines.match(schematic, index, 0, netlist, f"{path}.{schematic.devices[index].pins[0]}")
    if len(fingers) != 1:
        raise LoopError(f"{path} is {len(fingers)} devices of the extraction, not one")
    return fingers[0][0].name, fingers[0][0].nodes


def lead(elements, node, came):
    """The one inserted inductor on a node besides came, or None."""
    found = [name for name in elements.on.get(node, []) if name.startswith("Lline_") and name != came]
    if len(found) > 1:
        raise LoopError(f"node {node} holds the inserted inductors {sorted(found)}, not one way on")
    return found[0] if found else None


def walk(elements, start, end, came=None):
    """The inserted inductors from start to end, through nodes that hold nothing else."""
    passed, node = [], start
    while node != end:
        name = lead(elements, node, came)
        if name is None:
            raise LoopError(f"no inserted inductor leads on from {node} towards {end}")
        passed.append(name)
        a, b = elements.nodes[name]
        node, came = (b if a == node else a), name
        if node != end and len(elements.on[node]) != 2:
            held = sorted(elements.on[node])
            raise LoopError(f"node {node} between {start} and {end} holds {len(held)} elements ({', '.join(held[:4])}, ...)")
    return passed


def tank(text, source, lines_file, schematic, instance):
    """{'loop', 'outside', 'strap': [(line, henry)]} of one resonator once its lines are inserted."""
    before = lines.Netlist(text, lines.CELL, source)
    coil, (coil_la, coil_lb, _) = device_nodes(schematic, before, f"{instance}.XL1")
    cap, _ = device_nodes(schematic, before, f"{instance}.XC1")
    inserted = Elements(lines.insert(text, lines_file, schematic, (), source), source)
    la, lb = inserted.nodes[coil][:2]
    p, n = inserted.nodes[cap][:2]

    # Loop, from the coil's la pin to the cap's top plate
    loop = walk(inserted, la, p)
    if set(inserted.on[la]) != {coil, loop[0]}:
        raise LoopError(f"the coil's la node {la} holds {sorted(inserted.on[la])}")

    # Joined sides, each with the tank and one lead out
    if lb != n:
        raise LoopError(f"the coil's lb ({lb}) and the cap's n ({n}) are not joined")
    out = lead(inserted, p, loop[-1])
    if out is None or set(inserted.on[p]) != {cap, loop[-1], out}:
        raise LoopError(f"the joined P node {p} holds {sorted(inserted.on[p])}")
    strap = [name for name in inserted.on[n] if name.startswith("Lline_")]
    if len(strap) != 1 or set(inserted.on[n]) != {coil, cap, strap[0]}:
        raise LoopError(f"the joined N node {n} holds {sorted(inserted.on[n])}")

    # Outside leads, back to the coil pins' extracted nodes
    outside = walk(inserted, p, coil_la, loop[-1])
    if walk(inserted, n, coil_lb) != strap:
        raise LoopError(f"the N strap of {instance} does not reach the coil's node {coil_lb} alone")

    def named(names):
        return [(name.removeprefix("Lline_").rsplit("_", 1)[0], inserted.henry(name)) for name in names]
    return {"loop": named(loop), "outside": named(outside), "strap": named(strap)}


def misses(found, role, listed):
    """How one resonator's leads differ from the drawn cell: the lines, each once at its listed value."""
    wanted = {"loop": [f"{kind}_{role}" for kind in INSIDE if f"{kind}_{role}" in listed],
              "outside": [f"{kind}_{role}" for kind in OUTSIDE], "strap": [f"n_strap_{role}"]}
    found_misses = []
    for part, names in wanted.items():
        if sorted(name for name, _ in found[part]) != sorted(names):
            found_misses.append(f"{part} holds {[name for name, _ in found[part]]}, not {names}")
        for name, henry in found[part]:
            if name in listed and abs(henry / listed[name] - 1) > 1e-6:
                found_misses.append(f"{name} is {henry * 1e12:g} pH in the {part}, not its listed {listed[name] * 1e12:g} pH")
    return found_misses


# ----------------------------------------------------------------------------
# Built switch
# ----------------------------------------------------------------------------

def built():
    for path in (EXTRACTED, LINES, SCHEMATIC):
        if not path.is_file():
            pytest.fail(f"{path} is missing, run make first")
    return EXTRACTED.read_text(), lines.read(LINES), lines.flatten(SCHEMATIC)


@pytest.mark.parametrize("role", list(SHUNTS))
def test_tank_loop_holds_the_coil_the_cap_lead_and_the_cap(role):
    text, lines_file, schematic = built()
    listed = {line.name: line.inductance_ph * 1e-12 for line in lines_file.entries}
    assert misses(tank(text, str(EXTRACTED), lines_file, schematic, SHUNTS[role]), role, listed) == []


def test_layout_writes_the_port_leads_after_the_cap_lead():
    """The insertion must not lean on the file's order: the layout writes each resonator's cap lead before its
    port leads."""
    names = [line.name for line in built()[1].entries]
    for role in SHUNTS:
        assert names.index(f"cap_{role}") < names.index(f"ports_{role}")


# ----------------------------------------------------------------------------
# The check on the small case
# ----------------------------------------------------------------------------

DRAWN = {"p_lead_tx_shunt": (3.0, "XQ.P"), "n_strap_tx_shunt": (19.0, "XQ.N"), "cap_tx_shunt": (2.0, "XQ.XL1.la"),
         "ports_tx_shunt": (1.0, "XQ.P")}


def small(text=None, **changed):
    entries = {**DRAWN, **changed}
    lines_file = lines.Lines(Path("case.toml"), lines.CELL, tuple(
        lines.Line(name, "lead", "TopMetal1", 10.0, 3.0, 0.0, value, (terminal,)) for name, (value, terminal) in entries.items()))
    text = (CASES / "extracted.spice").read_text() if text is None else text
    found = tank(text, "extracted.spice", lines_file, lines.flatten(CASES / "schematic.spice"), "XQ")
    return misses(found, "tx_shunt", {name: value * 1e-12 for name, (value, _) in DRAWN.items()})


def test_small_case_as_drawn():
    assert small() == []


def test_a_port_lead_on_the_coil_pin_lands_in_the_loop():
    assert small(ports_tx_shunt=(1.0, "XQ.XL1.la")) == [
        "loop holds ['ports_tx_shunt', 'cap_tx_shunt'], not ['cap_tx_shunt']",
        "outside holds ['p_lead_tx_shunt'], not ['p_lead_tx_shunt', 'ports_tx_shunt']"]


def test_a_lead_at_another_value_is_named():
    assert small(cap_tx_shunt=(2.5, "XQ.XL1.la")) == ["cap_tx_shunt is 2.5 pH in the loop, not its listed 2 pH"]


def test_an_unjoined_n_side_fails():
    with pytest.raises(LoopError, match="are not joined"):
        small(n_strap_tx_shunt=(19.0, "XQ.XL1.lb"))


def test_a_netlist_without_the_cap_fails():
    text = "\n".join(row for row in (CASES / "extracted.spice").read_text().splitlines() if not row.startswith("X$12 "))
    with pytest.raises(lines.LinesError, match="XQ.XC1 .*matches no device"):
        small(text)
