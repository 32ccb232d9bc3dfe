# ============================================================================
# test_cut_tank.py    resonance of one shunt tank cut from the switch
# ============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from bonpole import inductor, lines, ngspice, spice
from bonpole.lines import LinesError

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extract/tr_switch.spice"
LINES     = ROOT / "build/extract/tr_switch.lines.toml"
SCHEMATIC = ROOT / "build/netlist/tr_switch.spice"
LIMITS    = ROOT / "signoff/tr_switch.limits.toml"
MODEL     = ROOT / "models/inductor2.lib"

RESONATOR = "XQT"
ROLE      = "tx_shunt"
CORNER    = "tt"
TEMP      = 27.0
TOLERANCE = 0.02

# Sweep of the cut tank, 0.1 GHz steps
SWEEP     = "ac lin 3901 10g 400g"


class TankError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Built inputs
# ----------------------------------------------------------------------------

def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make first")
    return path


@pytest.fixture(scope="module")
def switch():
    lines_file = lines.read(built(LINES))
    schematic = lines.flatten(built(SCHEMATIC), lines_file.cell)
    text = lines.insert(built(EXTRACTED).read_text(), lines_file, schematic, (), str(EXTRACTED))
    return schematic, lines_file, text


# ----------------------------------------------------------------------------
# Cut
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Branch:
    name: str
    nodes: tuple
    value: str
    row: int


@dataclass(frozen=True)
class Tank:
    rows: tuple
    coil: dict
    cap: dict
    loop: tuple
    plates: tuple


def fold(node):
    return node.casefold()


def value_of(branch, source):
    value = spice.number(branch.value)
    if value is None or value <= 0:
        raise TankError(f"{source}:{branch.row}: {branch.name} has the value {branch.value!r}")
    return value


def parameters(words, count, source):
    found = {}
    for word in words[count + 2:]:
        key, _, text = word.partition("=")
        value = spice.number(text)
        if value is None:
            raise TankError(f"{source}: {words[0]} has the parameter {word!r}")
        found[key.casefold()] = value
    return found


def branches(netlist):
    found = []
    for statement in netlist.statements[netlist.head + 1:netlist.ends]:
        words = statement.words
        if words[0][0].upper() not in "RCL":
            continue
        if len(words) < 4:
            raise TankError(f"{netlist.source}:{statement.first + 1}: {words[0]} has no value")
        found.append(Branch(words[0], (words[1], words[2]), words[3], statement.first + 1))
    return found


def pin_nodes(schematic, netlist, path):
    """(finger, {pin: node}) of the one extracted X line of a schematic device."""
    index = next((index for index, device in enumerate(schematic.devices) if fold(device.path) == fold(path)), None)
    if index is None:
        raise TankError(f"{schematic.path} has no device {path}")
    device = schematic.devices[index]
    fingers, nodes = set(), {}
    for pin, name in enumerate(device.pins):
        carried = lines.match(schematic, index, pin, netlist, f"{path}.{name}")
        if len(carried) != 1:
            raise TankError(f"{path}.{name} lies on {len(carried)} devices of {netlist.source}, not one")
        finger, position = carried[0]
        fingers.add(finger)
        nodes[name] = finger.nodes[position]
    if len(fingers) != 1:
        raise TankError(f"the pins of {path} lie on {len(fingers)} devices of {netlist.source}")
    return fingers.pop(), nodes


def cut(text, schematic, leads, resonator=RESONATOR, source="inserted netlist"):
    """The coil, cap, loop leads and plate capacitors of one resonator, its N side and the coil's sub grounded."""
    try:
        netlist = lines.Netlist(text, lines.CELL, source)
        coil, coil_nodes = pin_nodes(schematic, netlist, f"{resonator}.XL1")
        cap, cap_nodes = pin_nodes(schematic, netlist, f"{resonator}.XC1")
    except LinesError as error:
        raise TankError(f"{resonator}: {error}") from None
    la, p = coil_nodes["la"], cap_nodes["p"]
    if fold(coil_nodes["lb"]) != fold(cap_nodes["n"]):
        raise TankError(f"{resonator}: the coil's lb ({coil_nodes['lb']}) and the cap's n ({cap_nodes['n']}) "
                        f"lie on different nodes")

    # Loop leads from la to p
    every = branches(netlist)
    pattern = re.compile(rf"Lline_(?:{'|'.join(map(re.escape, leads))})_\d+", re.IGNORECASE)
    candidates = [branch for branch in every if pattern.fullmatch(branch.name)]
    loop, node, passed = [], la, [la]
    while fold(node) != fold(p):
        onward = [branch for branch in candidates if branch not in loop and fold(node) in map(fold, branch.nodes)]
        if len(onward) != 1:
            raise TankError(f"{resonator}: the loop lead from the coil's la ({la}) ends at {node}, "
                            f"not at the cap's p pin ({p})")
        loop.append(onward[0])
        node = next(other for other in onward[0].nodes if fold(other) != fold(node))
        if fold(node) in map(fold, passed):
            raise TankError(f"{resonator}: the loop leads close on themselves at {node}")
        passed.append(node)
    stray = [branch.name for branch in candidates if branch not in loop]
    if stray:
        raise TankError(f"{resonator}: the loop leads {', '.join(stray)} lie off the path from la to p")

    # A node inside the lead carries only the lead and its capacitance
    inner = {fold(node) for node in passed[1:-1]}
    for branch in every:
        if branch not in loop and branch.name[0].upper() != "C" and inner & set(map(fold, branch.nodes)):
            raise TankError(f"{resonator}: {branch.name} joins the loop lead between la and p")
    for finger in netlist.fingers:
        if inner & set(map(fold, finger.nodes)):
            raise TankError(f"{resonator}: {finger.name} joins the loop lead between la and p")

    # Names in the cut; every other node is ground
    names = {fold(la): "la", fold(p): "p"}
    names.update({fold(node): f"lead{number}" for number, node in enumerate(passed[1:-1], 1)})
    tank_nodes = set(names) | {fold(cap_nodes["n"])}

    def renamed(node):
        return names.get(fold(node), "0")

    plates = [branch for branch in every if branch.name[0].upper() == "C" and tank_nodes & set(map(fold, branch.nodes))]
    plates = [(branch, value_of(branch, source)) for branch in plates]
    plates = [(branch, value) for branch, value in plates if {renamed(node) for node in branch.nodes} != {"0"}]

    rows = []
    for finger in (coil, cap):
        words = netlist.statements[finger.statement].words
        rows.append(" ".join([words[0], *map(renamed, finger.nodes), *words[len(finger.nodes) + 1:]]))
    for branch in loop:
        rows.append(f"{branch.name} {' '.join(map(renamed, branch.nodes))} {value_of(branch, source):.7g}")
    for branch, value in plates:
        rows.append(f"{branch.name} {' '.join(map(renamed, branch.nodes))} {value:.7g}")

    coil_words = netlist.statements[coil.statement].words
    cap_words = netlist.statements[cap.statement].words
    return Tank(
        rows=tuple(rows),
        coil=parameters(coil_words, len(coil.nodes), source),
        cap=parameters(cap_words, len(cap.nodes), source),
        loop=tuple((branch.name, value_of(branch, source)) for branch in loop),
        plates=tuple((branch.name, value) for branch, value in plates),
    )


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def loop_leads(lines_file, role=ROLE):
    """(names, henry) of the lines inside a tank loop."""
    wanted = {f"cap_{role}", f"coil_{role}"}
    found = [line for line in lines_file.entries if line.name in wanted]
    if f"cap_{role}" not in {line.name for line in found}:
        raise TankError(f"{lines_file.path} has no line cap_{role}")
    return [line.name for line in found], sum(line.inductance_ph for line in found) * 1e-12


def required(table, key, what):
    if key not in table:
        raise TankError(f"the {what} has no parameter {key}")
    return table[key]


def hand_figure(tank, lead_henry, substrate=True):
    """(hertz, parts) of the tank from the closed forms behind the models."""
    # The loop holds the coil's lsh and the cap lead, since the P lead, the
    # port pair and the N strap carry only the current into the tank. The coil
    # puts csub on each terminal, but lb and sub are both grounded in the cut,
    # so only the one at la counts; it sits across the cap through a few pH.
    # Plate and lead capacitance comes from the netlist on the open cut nodes.
    # The Q = 15 series resistance moves the zero of the susceptance by under
    # 0.1 %, so it is left out.
    microns = {key: required(tank.coil, key, "coil") * 1e6 for key in ("w", "s", "d")}
    turns = required(tank.coil, "nr_r", "coil")
    if turns != round(turns):
        raise TankError(f"the coil has nr_r = {turns:g}")
    spiral = inductor.Spiral(round(microns["w"], 6), round(microns["s"], 6), round(microns["d"], 6), int(round(turns)))
    cap_um = [required(tank.cap, key, "cap") * 1e6 for key in ("w", "l")]

    parts = {
        "coil_h":      inductor.inductance_h(spiral),
        "leads_h":     lead_henry,
        "cap_f":       inductor.cmim_capacitance_f(*cap_um) * tank.cap.get("m", 1.0),
        "substrate_f": inductor.substrate_capacitance_f(spiral) if substrate else 0.0,
        "plates_f":    sum(value for _, value in tank.plates),
    }
    inductance = parts["coil_h"] + parts["leads_h"]
    capacitance = parts["cap_f"] + parts["substrate_f"] + parts["plates_f"]
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance)), parts


def deck(tank, corner, temp=TEMP):
    return "\n".join([
        f"* {RESONATOR} tank cut from tr_switch, {corner.name} {temp:g} C",
        ngspice.header(corner, temp),
        f'.include "{MODEL}"',
        *tank.rows,
        "Idrive 0 p dc 0 ac 1",
        ".control",
        SWEEP,
        "let susceptance = imag(1/v(p))",
        "meas ac f_zero when susceptance=0 rise=1",
        ".endc",
        ".end",
    ]) + "\n"


def simulated_hz(tank, folder):
    corner = ngspice.point(built(LIMITS), CORNER, TEMP)
    built(MODEL)
    return ngspice.run(deck(tank, corner), folder, ["f_zero"])["f_zero"]


def within(simulated, hand, tolerance=TOLERANCE):
    for value in (simulated, hand):
        if not math.isfinite(value) or value <= 0:
            raise TankError(f"no resonance to compare in {value!r}")
    return abs(simulated / hand - 1) <= tolerance


# ----------------------------------------------------------------------------
# Tank at the tuning point
# ----------------------------------------------------------------------------

def test_cut_tank_resonates_at_hand_figure(switch, tmp_path):
    schematic, lines_file, text = switch
    leads, lead_henry = loop_leads(lines_file)
    tank = cut(text, schematic, leads)
    assert math.isclose(sum(henry for _, henry in tank.loop), lead_henry, rel_tol=1e-6), tank.loop

    simulated = simulated_hz(tank, tmp_path / "tank")
    hand, parts = hand_figure(tank, lead_henry)
    without, _ = hand_figure(tank, lead_henry, substrate=False)
    figures = (f"simulated {simulated / 1e9:.3f} GHz, hand {hand / 1e9:.3f} GHz, "
               f"without csub {without / 1e9:.3f} GHz, parts {parts}")
    assert within(simulated, hand), figures
    assert not within(simulated, without), figures


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [1.0199, 0.9801])
def test_just_inside_tolerance_passes(ratio):
    assert within(39e9 * ratio, 39e9)


@pytest.mark.parametrize("ratio", [1.0201, 0.9799])
def test_just_outside_tolerance_fails(ratio):
    assert not within(39e9 * ratio, 39e9)


@pytest.mark.parametrize("simulated", [math.nan, 0.0, -39e9])
def test_no_resonance_fails(simulated):
    with pytest.raises(TankError):
        within(simulated, 39e9)


def test_missing_built_file_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="run make first"):
        built(tmp_path / "tr_switch.spice")


def cap_of(schematic, text):
    """(row index, words) of the resonator's cap in a netlist text."""
    netlist = lines.Netlist(text, lines.CELL, "inserted netlist")
    finger, _ = pin_nodes(schematic, netlist, f"{RESONATOR}.XC1")
    statement = netlist.statements[finger.statement]
    assert statement.last == statement.first + 1
    return statement.first, statement.words


def with_row(text, row):
    added, count = re.subn(r"(?im)^(\.ends\s+tr_switch\b)", lambda found: f"{row}\n{found[1]}", text)
    assert count == 1
    return added


def test_netlist_without_cap_fails(switch):
    schematic, lines_file, text = switch
    leads, _ = loop_leads(lines_file)
    index, _ = cap_of(schematic, text)
    rows = text.splitlines()
    del rows[index]
    with pytest.raises(TankError, match="matches no device"):
        cut("\n".join(rows) + "\n", schematic, leads)


def test_cap_off_the_lead_end_fails(switch):
    schematic, lines_file, text = switch
    leads, _ = loop_leads(lines_file)
    index, words = cap_of(schematic, text)
    rows = text.splitlines()
    rows[index] = " ".join([words[0], "TX.moved", *words[2:]])
    with pytest.raises(TankError, match="not at the cap's p pin"):
        cut("\n".join(rows) + "\n", schematic, leads)


def test_lines_file_without_cap_lead_fails(switch):
    _, lines_file, _ = switch
    kept = tuple(line for line in lines_file.entries if line.name != f"cap_{ROLE}")
    with pytest.raises(TankError, match=f"no line cap_{ROLE}"):
        loop_leads(lines.Lines(lines_file.path, lines_file.cell, kept))


def test_plate_capacitance_is_read(switch):
    schematic, lines_file, text = switch
    leads, lead_henry = loop_leads(lines_file)
    _, words = cap_of(schematic, text)
    plain = cut(text, schematic, leads)
    plated = cut(with_row(text, f"Cplate {words[1]} VSS 3f"), schematic, leads)

    assert plated.plates[-1][0] == "Cplate" and math.isclose(plated.plates[-1][1], 3e-15)
    assert "Cplate p 0 3e-15" in plated.rows
    added = hand_figure(plated, lead_henry)[1]["plates_f"] - hand_figure(plain, lead_henry)[1]["plates_f"]
    assert math.isclose(added, 3e-15)


def test_garbled_plate_value_fails(switch):
    schematic, lines_file, text = switch
    leads, _ = loop_leads(lines_file)
    _, words = cap_of(schematic, text)
    with pytest.raises(TankError, match="Cplate has the value 'three'"):
        cut(with_row(text, f"Cplate {words[1]} VSS three"), schematic, leads)
