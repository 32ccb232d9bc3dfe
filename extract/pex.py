# ============================================================================
# pex.py    KLayout-PEX RC extraction of a drawn cell
# ============================================================================
# Runs under the Python of build/kpex. The cells hold an isolbox, which Magic
# cannot extract, so signoff simulates this netlist as the cell's own.

import argparse
import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import sysconfig
import tomllib
from dataclasses import dataclass, field
from importlib import metadata
from pathlib import Path

import deck_lvs

# bonpole's SPICE reader takes the standard library only, so the kpex venv can import it
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bonpole import spice  # noqa: E402

KIT          = "ihp-sg13g2"
PACKAGE      = "klayout-pex"
CONFIG       = Path(__file__).resolve().parent / "kpex.toml"
CONFIG_KEYS  = ("version", "technology", "lvs_deck")
KPEX_MINUTES = 10
FOLDER_MARK  = "pex-folder"
LOG_COLUMNS  = 240

LVS_MATCH    = "Congratulations! Netlists match."
LVS_MISMATCH = "Netlists don't match"
AS_DRAWN     = "* as drawn, kpex LVS"

# Terminals that kpex leaves on the bare net name, by position in the kit's
# subcircuit (d g s b; 1 2 bn; isosub NWell bn; la lb sub): those in a well
# or the substrate, and every inductor2 terminal, which lies inside the
# inductor's marker where no conductor is extracted
WELL_TERMINALS = {
    "sg13_lv_nmos": {3},
    "sg13_lv_pmos": {3},
    "rhigh":        {2},
    "rppd":         {2},
    "rsil":         {2},
    "isolbox":      {0, 1, 2},
    "cap_cmim":     set(),
    "inductor2":    {0, 1, 2},
}

# kpex's technology knows no inductor, so two entries are added to it: the
# inductor pin layer of the kit's deck, as a pin on TopMetal1, and the model
# of the deck's inductor device, written as the project's inductor2
IND_PIN_LAYER = {"kind": "KIND_PIN", "original_layer_name": "TopMetal1.pin",
                 "layer_info": {"purpose": "PURPOSE_METAL", "name": "ind_pin", "description": "Inductor pin",
                                "drw_gds_pair": {"layer": 126, "datatype": 2}}}
IND_MODEL = {"lvs_device_class_name": "inductor", "spice_prefix": "X", "model_name": "inductor2",
             "terminal_names": ["inductor_1", "inductor_2", "inductor_sub"],
             "parameters": [{"name": name, "lvs_parameter_name": name, "lvs_parameter_factor": 1e-6} for name in ("w", "s", "d")]
             + [{"name": "nr_r", "lvs_parameter_name": "nr_r", "lvs_parameter_factor": 1}]}

IND_MARK, TOPVIA2 = (27, 0), (133, 0)

# TICER of kpex's netlist reduce: nodes quicker than 0.1 ps err by about
# 2.6 % each at 41 GHz, and a degree of 20 lets the wide via arrays go
TICER_TAU      = "0.1p"
TICER_DEGREE   = 20
REDUCE_MINUTES = 5
REDUCED        = "* reduced by kpex's netlist reduce"


class PexError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

@dataclass
class Config:
    version: str
    technology: Path
    lvs_deck: Path


def read_config(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise PexError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise PexError(f"{path} does not parse: {error}") from None
    unknown = sorted(set(table) - set(CONFIG_KEYS))
    if unknown:
        raise PexError(f"{path} has unknown keys: {', '.join(unknown)}")
    missing = [key for key in CONFIG_KEYS if not isinstance(table.get(key), str) or not table[key].strip()]
    if missing:
        raise PexError(f"{path} needs {', '.join(missing)} as text")

    site = Path(sysconfig.get_paths()["purelib"])
    config = Config(table["version"], site / table["technology"], site / table["lvs_deck"])
    for name, file in (("technology file", config.technology), ("LVS deck", config.lvs_deck)):
        if not file.is_file():
            raise PexError(f"{name} {file} does not exist")
    try:
        installed = metadata.version(PACKAGE)
    except metadata.PackageNotFoundError:
        raise PexError(f"{PACKAGE} is not installed for {sys.executable}; run make build/kpex/done") from None
    if installed != config.version:
        raise PexError(f"{PACKAGE} {installed} is installed, but {path} names {config.version}; run make build/kpex/done")
    return config


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    value: float = 0.0


@dataclass
class Circuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def read_netlist(text, source):
    """The subcircuits of a kpex netlist, by lower-case name."""
    circuits, circuit = {}, None
    for number, line in spice.logical_lines(text, source, PexError):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if circuit or len(words) < 2:
                raise PexError(f"{source}:{number}: a .subckt line out of place")
            circuit = Circuit(words[1], [word for word in words[2:] if "=" not in word])
            circuits[circuit.name.lower()] = circuit
        elif keyword == ".ends":
            if not circuit:
                raise PexError(f"{source}:{number}: .ends with no .subckt")
            circuit = None
        elif keyword == ".end":
            break
        elif circuit is None:
            raise PexError(f"{source}:{number}: '{words[0]}' outside a .subckt")
        elif keyword[0] == "x":
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 2:
                raise PexError(f"{source}:{number}: {words[0]} has no nodes and model")
            circuit.elements.append(Element(words[0], nets[:-1], nets[-1].lower()))
        elif keyword[0] in "rc":
            value = spice.number(words[3]) if len(words) == 4 else None
            if value is None:
                raise PexError(f"{source}:{number}: '{line.strip()[:80]}' is no two-node {keyword[0].upper()} with a value")
            circuit.elements.append(Element(words[0], words[1:3], value=value))
        else:
            raise PexError(f"{source}:{number}: '{words[0]}' is no element that this check reads")
    if circuit:
        raise PexError(f"{source}: .subckt {circuit.name} has no .ends")
    return circuits


def schematic_ports(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PexError(f"cannot read {path}: {error.strerror}") from None
    for _, line in spice.logical_lines(text, path, PexError):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise PexError(f"{path} holds no .subckt {cell}")


def finger_netlist(text, source):
    """The deck's form of a schematic, with one MOS for each finger.

    kpex runs its deck without combine_devices, so the drawn fingers stay
    apart and a schematic MOS with ng fingers matches only when it is split.
    """
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Mm":
            lines.append(line)
            continue
        nets = [word for word in words[1:] if "=" not in word]
        values = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                values[key.lower()] = value
        width = spice.number(values.pop("w", ""))
        fingers, copies = (spice.number(values.pop(key, "1")) for key in ("ng", "m"))
        if width is None or not fingers or not copies or fingers % 1 or copies % 1 or fingers < 1 or copies < 1:
            raise PexError(f"{source}:{number}: {words[0]} needs a width and whole ng and m")
        rest = [f"{key}={value}" for key, value in values.items()]
        for finger in range(int(fingers * copies)):
            lines.append(" ".join([f"{words[0]}_{finger + 1}", *nets, f"w={width / fingers:.6g}", *rest, "ng=1", "m=1"]))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Port attachment
# ----------------------------------------------------------------------------

def unattached_ports(circuit, ports):
    """Ports whose net has wire resistance but whose node kpex did not put at a pin.

    kpex gives a net's bare name to the node at its pin, where the label lies
    in a pin shape, and otherwise to the first device terminal of the net.
    Wells and the substrate get no resistor network, so terminals in them (MOS
    bulk, resistor bn, every isolbox terminal) stay on the bare name either
    way. A port of a wired net is therefore at its label when its node is a
    resistor end and no device terminal other than such a well terminal.
    """
    ends = {node.lower() for element in circuit.elements if element.name[0] in "Rr" for node in element.nodes}
    unmapped = sorted({element.model for element in circuit.elements if element.model and element.model not in WELL_TERMINALS})
    if unmapped:
        raise PexError(f"{circuit.name} uses {', '.join(unmapped)}, which the port check does not map")
    lines = []
    for port in ports:
        node = port.lower()
        if not any(end == node or end.startswith(f"{node}.") for end in ends):
            continue
        on_terminal = any(name.lower() == node and position not in WELL_TERMINALS[element.model]
                          for element in circuit.elements if element.model
                          for position, name in enumerate(element.nodes))
        if node not in ends or on_terminal:
            lines.append(f"port {port} of {circuit.name} is not attached at its label")
    return lines


# ----------------------------------------------------------------------------
# kpex run
# ----------------------------------------------------------------------------

def kpex_in_process(technology, deck, arguments):
    """kpex's command line, with the named technology file and LVS deck in force."""
    from klayout_pex.kpex_cli import KpexCLI
    from klayout_pex.pdk_config import PDK, PDKConfig
    from klayout_pex.rcx25.extraction_results import CellExtractionResults
    from klayout_pex.util.stdio import use_utf8_stdio

    # kpex summarizes the finished results three times (CSV, netlist, check),
    # each some minutes on the whole switch, so the first answer is kept
    summarize = CellExtractionResults.summarize

    def summarize_once(results):
        if not hasattr(results, "_summary_once"):
            results._summary_once = summarize(results)
        return results._summary_once

    CellExtractionResults.summarize = summarize_once

    # kpex takes both files from a cached property of the kit's enum member
    # and has no option for them, so the cache is filled before it is read
    member = PDK(KIT)
    member.__dict__["config"] = PDKConfig(name=member, pex_lvs_script_path=deck, tech_pb_json_path=technology)
    use_utf8_stdio()
    KpexCLI().main(["kpex", *arguments])
    return 0


def technology(config, folder):
    """kpex's technology file with the inductor entries added, written into the run folder."""
    try:
        table = json.loads(config.technology.read_text())
        table["lvs_computed_layers"].append(IND_PIN_LAYER)
        table["device_models"]["device_model_mappings"].append(IND_MODEL)
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise PexError(f"technology file {config.technology} cannot take the inductor entries: {error}") from None
    path = folder / "tech.pb.json"
    path.write_text(json.dumps(table, indent=1))
    return path


def read_layout(gds, cell):
    """(layout, cell) of a GDS file, or the reason it cannot serve."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PexError(f"{gds} does not read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise PexError(f"{gds} holds no cell {cell}")
    return layout, top


def layout_for_kpex(gds, cell, folder):
    """The layout, or a copy without the TopVia2 cuts inside inductor markers.

    The kit's deck extracts no metal inside an inductor marker as wire, so the
    cuts of an inductor2 crossing join nothing, and kpex's resistance
    extraction stops on a via with no conductor on one side.
    """
    import klayout.db as db

    layout, _ = read_layout(gds, cell)
    marker, cuts, removed = layout.find_layer(*IND_MARK), layout.find_layer(*TOPVIA2), 0
    if marker is None or cuts is None:
        return gds, 0
    # A cell's own cuts go when they touch a marker of the cell or of a cell placed in it
    for each in layout.each_cell():
        inside = db.Region(each.begin_shapes_rec(marker))
        if inside.is_empty():
            continue
        shapes = each.shapes(cuts)
        doomed = [shape for shape in shapes.each() if not inside.interacting(db.Region(shape.polygon)).is_empty()]
        for shape in doomed:
            shapes.erase(shape)
        removed += len(doomed)
    if not removed:
        return gds, 0
    copy = folder / f"{cell}.kpex.gds"
    layout.write(str(copy))
    return copy, removed


# ----------------------------------------------------------------------------
# Inductor terminals
# ----------------------------------------------------------------------------
# kpex extracts no conductor inside an inductor marker, so it writes each
# inductor2 terminal on the bare net name. On a net with a pin that node is
# the pin; on an inner net it is the first device terminal of the net, which
# on rx_mid was a drain of a shunt device behind six contacts of 17 ohm. Each
# inductor terminal is moved to the wire node of its net nearest to the
# inductor's pin, by the node positions of kpex's report.

IND_PIN      = (27, 2)
LEAD_PINS    = {(134, 2): "TopMetal2", (126, 2): "TopMetal1"}
# A lead that ends on an inductor pin has no wire node at that end, so the
# nearest node of its net can be the far end of the lead; the longest drawn
# lead, the link coil's, is 132 um
COIL_REACH   = 250.0
RDB_CATEGORY = re.compile(r"<category>'\[R\] Extraction Result'\.Networks\.'Net [^']*'\.Nodes\.'"
                          r"\[(Wire Junction|Pin)\] [^']*?port net (\S+?), layer (\w+)'</category>")
RDB_SHAPE    = re.compile(r"<value>(?:polygon|box): \(([^)]*)\)</value>")
WIRE_LAYERS  = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def coil_pins(gds, cell):
    """[(pin, pin)] of each inductor marker in the cell, a pin as (x, y, metal, lead).

    x and y in um are the pin's centre; lead is the piece of the pin's metal,
    outside the marker, that touches the pin, which holds the wire nodes
    that the coil's terminal can reach.
    """
    import klayout.db as db

    layout, top = read_layout(gds, cell)
    marker, pin = layout.find_layer(*IND_MARK), layout.find_layer(*IND_PIN)
    if marker is None:
        return []
    markers = db.Region(top.begin_shapes_rec(marker)).merged()
    pins = db.Region(top.begin_shapes_rec(pin)) if pin is not None else db.Region()
    leads = {}
    for (number, _), metal in LEAD_PINS.items():
        pin_shapes, drawn = layout.find_layer(number, 2), layout.find_layer(number, 0)
        if pin_shapes is not None:
            wires = db.Region(top.begin_shapes_rec(drawn)) if drawn is not None else db.Region()
            leads[metal] = (db.Region(top.begin_shapes_rec(pin_shapes)), (wires - markers).merged())
    found = []
    for polygon in markers.each():
        where = polygon.bbox().center() * layout.dbu
        inside = list(pins.interacting(db.Region(polygon)).each())
        if len(inside) != 2:
            raise PexError(f"{gds}: the inductor marker at {where} holds {len(inside)} pins on "
                           f"{IND_PIN[0]}/{IND_PIN[1]}, not two")
        ends = []
        for shape in inside:
            touched = db.Region(shape)
            metals = [metal for metal, (pin_region, _) in leads.items() if not pin_region.interacting(touched).is_empty()]
            if len(metals) != 1:
                raise PexError(f"{gds}: an inductor pin of the marker at {where} lies on {len(metals)} pin layers "
                               f"of {', '.join(LEAD_PINS.values())}, not one")
            lead = leads[metals[0]][1].interacting(touched.sized(1))
            if lead.is_empty():
                raise PexError(f"{gds}: an inductor pin of the marker at {where} has no {metals[0]} outside the marker")
            centre = shape.bbox().center()
            ends.append((centre.x * layout.dbu, centre.y * layout.dbu, metals[0],
                         [[(point.x * layout.dbu, point.y * layout.dbu) for point in piece.each_point_hull()]
                          for piece in lead.each()]))
        found.append(tuple(ends))
    return found


def _inside(point, hulls):
    """Whether a point lies in one of the polygons, each a list of (x, y), or on its edge."""
    x, y = point
    for hull in hulls:
        inside = False
        for (x1, y1), (x2, y2) in zip(hull, hull[1:] + hull[:1]):
            if min(x1, x2) - 1e-6 <= x <= max(x1, x2) + 1e-6 and min(y1, y2) - 1e-6 <= y <= max(y1, y2) + 1e-6 \
                    and abs((x2 - x1) * (y - y1) - (y2 - y1) * (x - x1)) < 1e-9:
                return True
            if (y1 > y) != (y2 > y) and x < x1 + (y - y1) * (x2 - x1) / (y2 - y1):
                inside = not inside
        if inside:
            return True
    return False


def rdb_nodes(path):
    """{node: (x, y)} of the wire nodes and pins of kpex's report, centred on each node's shape."""
    import gzip

    try:
        text = gzip.open(path, "rt").read() if str(path).endswith(".gz") else Path(path).read_text()
    except (OSError, EOFError) as error:
        raise PexError(f"kpex's report {path} does not read: {error}") from None
    nodes = {}
    for match in RDB_CATEGORY.finditer(text):
        _, node, layer = match.groups()
        if layer not in WIRE_LAYERS:
            continue
        end = text.find("</item>", match.end())
        shape = RDB_SHAPE.search(text, match.end(), end if end > 0 else len(text))
        if shape is None:
            raise PexError(f"kpex's report {path}: node {node} has no shape")
        try:
            points = [tuple(float(value) for value in pair.split(",")) for pair in shape.group(1).split(";")]
        except ValueError:
            raise PexError(f"kpex's report {path}: the shape of node {node} does not read") from None
        if any(len(point) != 2 for point in points):
            raise PexError(f"kpex's report {path}: the shape of node {node} does not read")
        nodes[node] = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
    if not nodes:
        raise PexError(f"kpex's report {path} names no wire node")
    return nodes


def attach_coils(lines, pins, nodes, source):
    """The netlist lines with each inductor2's two terminals on the wire nodes nearest to its pins."""
    # The report also names nodes that kpex merged away before it wrote the netlist
    wired = {word.lstrip("\\").lower() for line in lines if line[:1] in "Rr" for word in line.split()[1:3]}
    by_net = {}
    for node, point in nodes.items():
        if node.lstrip("\\").lower() not in wired:
            continue
        by_net.setdefault(base_net(node).lstrip("\\").lower(), []).append((node, point))

    def nearest(net, pin):
        x, y, metal, lead = pin
        choices = [(node, point) for node, point in by_net.get(base_net(net).lstrip("\\").lower(), [])
                   if (node.rpartition(".")[2] == metal or node == base_net(node)) and (lead is None or _inside(point, lead))]
        if not choices:
            return None, math.inf
        node, where = min(choices, key=lambda item: math.dist(item[1], (x, y)))
        return node, math.dist(where, (x, y))

    coils = [(index, line.split()) for index, line in enumerate(lines)
             if line[:1] in "Xx" and len(line.split()) > 4 and [w for w in line.split()[1:] if "=" not in w][-1:] == ["inductor2"]]
    if len(coils) != len(pins):
        raise PexError(f"{source}: {len(coils)} inductor2 devices against {len(pins)} inductor markers in the layout")
    taken = {}
    for index, words in coils:
        la, lb = words[1], words[2]
        best = None
        for number, (first, second) in enumerate(pins):
            for pin_la, pin_lb in ((first, second), (second, first)):
                (node_la, far_la), (node_lb, far_lb) = nearest(la, pin_la), nearest(lb, pin_lb)
                score = far_la + far_lb
                if best is None or score < best[0]:
                    best = (score, number, node_la, far_la, node_lb, far_lb)
        _, number, node_la, far_la, node_lb, far_lb = best
        if max(far_la, far_lb) > COIL_REACH:
            raise PexError(f"{source}: {words[0]} on {la} {lb} has no wire node of its nets within {COIL_REACH:g} um "
                           f"of the pins of any inductor marker, on the leads that touch the pins")
        if number in taken:
            raise PexError(f"{source}: {taken[number]} and {words[0]} both lie nearest to one inductor marker")
        taken[number] = words[0]
        words[1] = ("\\" if la.startswith("\\") else "") + node_la
        words[2] = ("\\" if lb.startswith("\\") else "") + node_lb
        lines[index] = " ".join(words)
    return lines


def run_kpex(config, gds, schematic, cell, folder):
    """kpex's netlist path and the core-seconds of its run."""
    output, log = folder / f"{cell}.kpex.spice", folder / "kpex.log"
    tech = technology(config, folder)
    # At kpex's default log level every element of the netlist goes through
    # its console formatter, which took most of the run on the whole switch
    arguments = ["extract", "--pdk", KIT, "--2.5D", "--mode", "RC", "--blackbox", "true", "--threads", "1", "--cache-lvs", "false",
                 "--log-level", "info",
                 "--gds", str(gds), "--schematic", str(schematic), "--cell", cell,
                 "--out-dir", str(folder / "kpex"), "--out-netlist", str(output)]
    command = [sys.executable, str(Path(__file__).resolve()), "--kpex", str(tech), str(config.lvs_deck), *arguments]
    # Wide log lines keep the paths in kpex's messages whole
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT") or "/opt/pdk", PDK=KIT, OMP_NUM_THREADS="1",
                       COLUMNS=str(LOG_COLUMNS))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)
        try:
            status = process.wait(timeout=KPEX_MINUTES * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise PexError(f"kpex did not finish in {KPEX_MINUTES} minutes; see {log}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime

    if status != 0:
        raise PexError(f"kpex exited with status {status}; see {log}")
    if not output.is_file() or not output.stat().st_size:
        raise PexError(f"kpex wrote no netlist; see {log}")
    return output, seconds


def report(folder, cell):
    found = sorted((folder / "kpex").glob(f"*/{cell}_k25d_pex_report.rdb.gz"))
    if len(found) != 1:
        raise PexError(f"kpex left {len(found)} reports of {cell} in {folder / 'kpex'}, not one")
    return found[0]


def lvs_verdict(folder, cell):
    logs = sorted((folder / "kpex").glob(f"*/{cell}_lvs.log"))
    if len(logs) != 1:
        raise PexError(f"kpex left {len(logs)} LVS logs of {cell} in {folder / 'kpex'}, not one")
    text = logs[0].read_text(errors="replace")
    found = [verdict for verdict, line in (("match", LVS_MATCH), ("mismatch", LVS_MISMATCH)) if line in text]
    if len(found) != 1:
        raise PexError(f"kpex's LVS log {logs[0]} gives no verdict")
    return found[0], logs[0]


def mismatch_lines(log, cell):
    database = log.parent / f"{cell}.lvsdb.gz"
    try:
        lines = deck_lvs.differences(database, cell)
    except (RuntimeError, OSError):
        lines = []
    detail = f": {'; '.join(lines[:3])}" if lines else ""
    return [f"kpex's LVS finds that {cell} does not match its schematic{detail}; see {log}"]


# ----------------------------------------------------------------------------
# Written netlist
# ----------------------------------------------------------------------------

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
DROPPED    = ("w", "ng", "m", "as", "ad", "ps", "pd", "pre_layout")


def base_net(node):
    return node.split(".")[0]


def slices(lines, source):
    """Each finger of a drawn MOS as its share of the whole device.

    kpex writes every finger as a device of its own with ng=1 and its own
    diffusion areas. The kit's model scales the outer fringe capacitance by
    1/ng, so 30 one-finger devices carry 30 times the fringe of the drawn
    30-finger device. Each finger is therefore written as the drawn device
    (total w, ng = fingers, the kit's own diffusion areas) with m = 1/fingers,
    which keeps its own nodes in the wire network. pre_layout=0 removes the
    model's estimate of the wiring that the extraction now holds, as signoff
    does on the devices that Magic extracts.
    """
    devices = []
    for index, line in enumerate(lines):
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        if words and words[0][0] in "Xx" and nets and nets[-1].lower() in MOS_MODELS:
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            width = spice.number(values.get("w", ""))
            if width is None or len(nets) != 5 or values.get("ng", "1") not in ("1", "1.0") or values.get("m", "1") != "1":
                raise PexError(f"{source}: '{line[:80]}' is no one-finger MOS that this step reads")
            drain, gate, source_net, bulk = nets[:4]
            key = (nets[-1].lower(), tuple(sorted((base_net(drain), base_net(source_net)))), base_net(gate),
                   base_net(bulk), values.get("l"))
            devices.append((index, words[0], nets, values, width, key))

    groups = {}
    for device in devices:
        groups.setdefault(device[5], []).append(device)
    for key, fingers in groups.items():
        widths = {round(device[4] * 1e12) for device in fingers}
        if len(widths) != 1:
            raise PexError(f"{source}: the fingers of the {key[0]} on {key[2]} differ in width")
        count = len(fingers)
        total = fingers[0][4] * count
        for index, name, nets, values, _, _ in fingers:
            rest = [f"{name}={value}" for name, value in values.items() if name not in DROPPED]
            lines[index] = " ".join([name, *nets, f"w={total:.6g}", *rest, f"ng={count}", "pre_layout=0", f"m={1 / count:.12g}"])
    return lines


def written(text, cell, ports, version, source="kpex netlist", coils=None, drawn=None):
    """kpex's netlist with the schematic's ports in its order and each finger as a share of its device.

    coils: (pins, nodes) of the inductors, whose terminals then move to the wire nodes at their pins.
    drawn: (verdict, differences) of kpex's LVS, written into the header of an extraction as drawn.
    """
    lines = [line for _, line in spice.logical_lines(text, source, PexError)]
    if coils is not None:
        lines = attach_coils(lines, *coils, source)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            lines[index] = " ".join([".subckt", words[1], *ports])
    header = [f"* {cell}, extracted by kpex {version} through extract/pex.py"]
    if drawn is not None:
        verdict, differences = drawn
        header.append(f"{AS_DRAWN} {verdict}")
        header += [f"* {line}" for line in differences]
    return "\n".join(header + grounded_floats(slices(lines, source), cell)) + "\n"


def grounded_floats(lines, cell):
    """A 1e15 ohm path to ground from each node that only capacitors touch.

    The deck joins no isolbox NWell ring to its contacts, so each ring is a
    net of capacitors alone; ngspice finds no operating point with it and
    falls back to a transient op. signoff puts the same path on the loose
    nodes of a netlist it extracts with Magic.
    """
    start = next((index for index, line in enumerate(lines) if line.split()[:2] and line.split()[0].lower() == ".subckt"
                  and line.split()[1].lower() == cell.lower()), None)
    if start is None:
        raise PexError(f"kpex's netlist holds no .subckt {cell}")
    end = next(index for index in range(start, len(lines)) if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends")
    ports = {word.lower() for word in lines[start].split()[2:]}
    capacitive, wired = {}, set()
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0] in "Cc":
            for node in nodes[:2]:
                capacitive.setdefault(node.lower(), node)
        else:
            wired.update(node.lower() for node in (nodes[:2] if words[0][0] in "Rr" else nodes[:-1]))
    loose = [node for key, node in capacitive.items() if key not in wired and key not in ports and key not in ("0", "gnd")]
    ties = [f"Rfloat{number} {node} 0 1e15" for number, node in enumerate(loose)]
    return lines[:end] + ties + lines[end:]


# ----------------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------------

def reduce_netlist(full, output, cell, folder):
    """The summary of kpex's TICER reduction of a written netlist into output.

    The reduction keeps every port and device terminal by its own rule; both
    are checked on the written netlist, so a change of kpex cannot drop a
    node that the lines file or a bench reaches.
    """
    full, output = Path(full), Path(output)
    output.unlink(missing_ok=True)
    tool = Path(sys.executable).parent / "netlist"
    if not tool.is_file():
        raise PexError(f"kpex's netlist tool {tool} does not exist; run make build/kpex/done")
    raw, log = folder / f"{cell}.reduced.spice", folder / "reduce.log"
    raw.unlink(missing_ok=True)
    command = [str(tool), "--log-level", "info", "reduce", "--ticer-tau", TICER_TAU,
               "--ticer-max-degree", str(TICER_DEGREE), "--out-netlist", str(raw), str(full)]
    environment = dict(os.environ, OMP_NUM_THREADS="1", COLUMNS=str(LOG_COLUMNS))
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                  env=environment, timeout=REDUCE_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise PexError(f"kpex's netlist reduce did not finish in {REDUCE_MINUTES} minutes; see {log}") from None
    if done.returncode != 0:
        raise PexError(f"kpex's netlist reduce exited with status {done.returncode}; see {log}")
    if not raw.is_file() or not raw.stat().st_size:
        raise PexError(f"kpex's netlist reduce wrote no netlist; see {log}")

    before, after = (read_netlist(path.read_text(), str(path)).get(cell.lower()) for path in (full, raw))
    if before is None or after is None:
        raise PexError(f"{full if before is None else raw} holds no .subckt {cell}")
    lines = kept_nodes(before, after, raw)
    if lines:
        raise PexError("; ".join(lines[:3]))

    text = raw.read_text().splitlines()
    note = f"{REDUCED}, TICER tau {TICER_TAU}s, at most {TICER_DEGREE} resistors a node"
    output.write_text("\n".join(text[:1] + [note] + text[1:]) + "\n")
    counts = {kind: sum(1 for element in after.elements if element.name[0] in kind) for kind in ("Cc", "Rr")}
    nodes = {node.lower() for element in after.elements for node in element.nodes}
    return (f"reduce {cell}: {counts['Cc']} C and {counts['Rr']} R on {len(nodes)} nodes, "
            f"from {sum(1 for element in before.elements if element.name[0] in 'Cc')} C and "
            f"{sum(1 for element in before.elements if element.name[0] in 'Rr')} R")


def kept_nodes(before, after, source):
    """What the reduced circuit lost of the ports and devices of the full one."""
    lines = []
    if [port.lower() for port in before.ports] != [port.lower() for port in after.ports]:
        lines.append(f"{source} has the ports {' '.join(after.ports)}, not {' '.join(before.ports)}")
    full = {element.name.lower(): element for element in before.elements if element.model}
    reduced = {element.name.lower(): element for element in after.elements if element.model}
    for name in sorted(full.keys() - reduced.keys())[:3]:
        lines.append(f"{source} lacks the device {full[name].name}")
    for name in sorted(full.keys() & reduced.keys()):
        one, other = full[name], reduced[name]
        if [node.lower() for node in one.nodes] != [node.lower() for node in other.nodes] or one.model != other.model:
            lines.append(f"{source} moves the terminals of {one.name}")
    for name in sorted(reduced.keys() - full.keys())[:3]:
        lines.append(f"{source} adds the device {reduced[name].name}")
    return lines


def empty_folder(folder):
    if folder.exists():
        if any(folder.iterdir()) and not (folder / FOLDER_MARK).is_file():
            raise PexError(f"run folder {folder} holds files of something other than pex")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / FOLDER_MARK).write_text("run folder of extract/pex.py, emptied by each run\n")


def extract(gds, netlist, cell, folder, output, config_path=CONFIG, as_drawn=False, full=None, drawn_output=None):
    """(refusals, summary) of one extraction.

    as_drawn: a layout that kpex's LVS finds unlike its schematic is written
    all the same, with the verdict in the netlist's header and the summary.
    full: the netlist is written there whole, and reduced into output.
    drawn_output: where kpex's LVS matches, the netlist of output is also
    written there as the extraction as drawn, which it then equals.
    """
    gds, netlist, folder, output = Path(gds).resolve(), Path(netlist).resolve(), Path(folder).resolve(), Path(output)
    full, drawn_output = (None if path is None else Path(path) for path in (full, drawn_output))
    for path in (output, full, drawn_output):
        if path is not None:
            path.unlink(missing_ok=True)
    config = read_config(config_path)
    for path in (gds, netlist):
        if not path.is_file():
            raise PexError(f"{path} does not exist")
    ports = schematic_ports(netlist, cell)

    # Schematic in the deck's form
    empty_folder(folder)
    schematic = folder / f"{cell}.cdl"
    try:
        flat = deck_lvs.flat_netlist(netlist.read_text(), str(netlist), cell)
        schematic.write_text(finger_netlist(deck_lvs.deck_netlist(flat, str(netlist)), str(netlist)))
        labelled = deck_lvs.top_labels(gds, cell, folder / f"{cell}.labels.gds")
    except deck_lvs.CheckError as error:
        raise PexError(str(error)) from None

    # Extraction
    drawn, _ = layout_for_kpex(labelled, cell, folder)
    raw, seconds = run_kpex(config, drawn, schematic, cell, folder)
    verdict, log = lvs_verdict(folder, cell)
    differences = [] if verdict == "match" else mismatch_lines(log, cell)
    if differences and not as_drawn:
        return differences, None

    # Ports
    text = raw.read_text()
    circuit = read_netlist(text, str(raw)).get(cell.lower())
    if circuit is None:
        return [f"kpex's netlist {raw} holds no .SUBCKT {cell}"], None
    own = {port.lower(): port for port in circuit.ports}
    missing = [port for port in ports if port.lower() not in own]
    if missing:
        return [f"kpex's netlist {raw} lacks the ports {' '.join(missing)} of {cell}"], None
    lines = unattached_ports(circuit, ports)
    if lines:
        return lines, None

    pins = coil_pins(drawn, cell)
    coils = (pins, rdb_nodes(report(folder, cell))) if pins or "inductor2" in text.lower() else None
    lvs = (verdict, differences) if as_drawn else None
    whole = full or output
    whole.parent.mkdir(parents=True, exist_ok=True)
    whole.write_text(written(text, cell, [own[port.lower()] for port in ports], config.version, str(raw), coils, lvs))
    capacitors = [element.value for element in circuit.elements if element.name[0] in "Cc"]
    resistors = [element for element in circuit.elements if element.name[0] in "Rr"]
    notes = [f"pex: written as drawn, {line}" for line in differences]
    notes.append(f"pex {cell}: {sum(capacitors) * 1e15:.4g} fF of wiring in {len(capacitors)} C and "
                 f"{len(resistors)} R, kpex LVS {verdict}, {seconds:.1f} core-s")
    if full is not None:
        output.parent.mkdir(parents=True, exist_ok=True)
        notes.append(f"pex: {reduce_netlist(full, output, cell, folder)}")
    if drawn_output is not None and verdict == "match" and not as_drawn:
        rows = output.read_text().splitlines()
        drawn_output.parent.mkdir(parents=True, exist_ok=True)
        drawn_output.write_text("\n".join(rows[:1] + [f"{AS_DRAWN} {verdict}"] + rows[1:]) + "\n")
    return [], "\n".join(notes)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--kpex"]:
        return kpex_in_process(argv[1], argv[2], argv[3:])

    parser = argparse.ArgumentParser(prog="pex")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--netlist", required=True, help="xschem netlist of the cell")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--folder", required=True, help="run folder, emptied first")
    parser.add_argument("--output", required=True, help="netlist written")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--as-drawn", action="store_true", help="write the netlist when kpex's LVS finds a mismatch")
    parser.add_argument("--full", help="netlist written before the reduction, which then goes to --output")
    parser.add_argument("--drawn-output", help="copy of the netlist as drawn, written where kpex's LVS matches")
    args = parser.parse_args(argv)
    try:
        lines, summary = extract(args.gds, args.netlist, args.cell, args.folder, args.output, args.config, args.as_drawn,
                                 args.full, args.drawn_output)
    except PexError as error:
        lines, summary = [str(error)], None
    for line in lines:
        print(f"pex: {line}")
    if summary:
        print(summary)
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
