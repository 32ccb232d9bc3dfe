# ============================================================================
# switch.py    switch network in both modes and its sizing
# ============================================================================

import math
from dataclasses import dataclass, replace

import numpy as np

from bonpole import fit, inductor, ngspice, sizes, tomlfile, tuning, twoport
from bonpole.inductor import Spiral
from bonpole.twoport import Pi, Series, Shunt, ShuntPath, Switch

FREQUENCIES_HZ = np.linspace(37e9, 41e9, 9)
TUNE_HZ        = inductor.FREQUENCY_HZ
TUNE_POINT     = ("tt", 27.0)

ROLES   = ("tx_series", "tx_shunt", "rx_series", "rx_shunt1", "rx_shunt2")
SHUNTS  = ("tx_shunt", "rx_shunt1", "rx_shunt2")
INSTANCES = {"tx_series": "XTS", "tx_shunt": "XTH", "rx_series": "XRS", "rx_shunt1": "XRH1", "rx_shunt2": "XRH2"}
RESONATOR_INSTANCES = {"tx_shunt": "XQT", "rx_shunt1": "XQR1", "rx_shunt2": "XQR2"}

# Rows of the sparam bench, and the two derived from the switching row: each
# arm, off, passes at least 23 dB less on its own path than on.
FIGURES = {
    "il_tx_db":     "insertion_loss_tx",
    "il_rx_db":     "insertion_loss_rx",
    "iso_tx_rx_db": "isolation_tx",
    "rl_tx_db":     "return_loss_tx",
    "rl_rx_db":     "return_loss_rx",
}
DERIVED = {"off_tx_db": ("off_tx", 23.0), "off_rx_db": ("off_rx", 23.0)}

# Search
FINGER_UM      = 2.0
FINGERS        = (8, 75)        # 16 to 150 um, around the fitted 16 to 96 um
MARGIN_DB      = 1.0
ISOLATION_CAP  = 36.0
IMPROVE_DB     = 0.05
EVALUATIONS    = 200
STEPS          = (8, 4, 2, 1)

# Resonators
COIL_W_UM      = 3.0
COIL_S_UM      = 2.1
COIL_TURNS     = (1, 2)
COIL_D_MAX_UM  = 80.0
TUNE_LEAST_F   = 5e-15          # room for the closure step to move Ctune either way
SETTLE_TUNE    = 0.002          # a resonance within this of its target keeps its cap in a resize
# On the drawn terms each shunt with its tank and own wiring, the RF lines left
# out, resonates at a target of this grid. The bound is 2 % under 39 GHz; the
# grid starts 0.1 GHz over it, so a cap kept within SETTLE_TUNE stays above.
TANK_LEAST_HZ  = 38.2e9
TANK_TARGETS_HZ = tuple(TANK_LEAST_HZ + 0.1e9 + 1e9 * step for step in range(7))
NODE_LEAST_HZ  = 35.1e9         # the whole node, lines included, at most 10 % under 39 GHz
NODE_POINTS    = (("tt", 27.0), ("ss", 125.0))   # where each node's resonance is held to the extraction
CAP_MOST_UM    = 30.0
LINK_W_UM      = 3.0
LINK_D_MAX_UM  = 100.0

# cap_cmim area capacitance of the kit's cap corners; its edge part is fixed
CAP_CORNER = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# Gate and body resistors
GATE_TAU_S     = 1e-9           # a tenth of the switching row
FOLLOW_RATIO   = 10.0           # R against the reactance of the capacitance it feeds
RESISTOR_MOST  = 10e3           # the fit was taken with 10 kohm in both places
RESISTOR_STEP  = 10.0
BLEED_OHM      = 10e3

# Planned layout, until the switch is drawn. The RF lines are TopMetal2 and
# their lengths are sized with the devices, because with the junction and
# node capacitances they form low-pass sections that set the return loss.
# The link coil's lead and each shunt's ground strap are fixed.
LINE_METAL     = "TopMetal2"
LINE_WIDTH_UM  = 10.0
LINE_STEP_UM   = 10.0
LINE_RANGE_UM  = (20.0, 250.0)
LINE_FIRST_UM  = {"ant": 80.0, "tx": 60.0, "rx": 60.0}
TUNED_LINES    = tuple(LINE_FIRST_UM)
FIXED_LINES = {
    "link":   ("TopMetal2", 30.0, 10.0),
    "ground": ("TopMetal1", 20.0, 10.0),
}
PAIRS = (("tx_series", "tx_shunt"), ("rx_series", "rx_shunt1"), ("rx_shunt1", "rx_shunt2"), ("tx_series", "rx_series"))
# Drain to source coupling of the wiring in build/extract/switch_fet_w60.spice
# (the extraction of this change), summed over its capacitors
COUPLING_W60_F = 4.69e-15


class SwitchError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    least: float = None
    most: float = None

    def margin(self, value):
        parts = []
        if self.least is not None:
            parts.append(value - self.least)
        if self.most is not None:
            parts.append(self.most - value)
        return min(parts)


@dataclass(frozen=True)
class Layout:
    """The layout's terms of the network. NO_LAYOUT holds the schematic alone."""
    lines: bool = False
    link_h: float = 0.0
    ground_h: float = 0.0
    branch_h: float = 0.0
    tank_h: float = 0.0
    wiring_ohm_um: float = 0.0
    wiring_f_um: float = 0.0
    coupling_f_um: float = 0.0
    resonator_wiring_f: float = 0.0
    drawn: object = None          # Drawn terms of parasitics.toml, in place of the planned ones


@dataclass(frozen=True)
class Drawn:
    """The layout terms of the drawn switch (bonpole parasitics)."""
    drain_ohm: dict       # {role: wiring resistance on the drain side}
    source_ohm: dict      # {role: wiring resistance on the source side}
    coupling_f: dict      # {role: drain to source wiring capacitance}
    net_f: dict           # {RF net: its whole wiring capacitance, RF lines included}
    node_f: dict          # {RF net: wiring capacitance less that of its RF lines}
    line_h: dict          # {lines file entry: inductance}
    coil_ohm: dict        # {shunt role: wiring resistance in series with its coil}
    width_um: dict        # {role: drawn width}; a device sized to another width scales its own terms
    wiring_f_um: float    # terminal wiring of the device cell per um of width
    ring_ohm: dict        # {role: resistance from its isolbox ring to the VDD pin}
    ring_link_ohm: dict   # {(role, role): resistance between two rings}
    line_f: dict          # {RF line: its capacitance to the substrate by the inductor model's values}
    internal_f: dict = None   # {(role, "b" or "g", RF net or None for ground): wiring capacitance to a device's body or gate}

    def internal(self, role, width_um):
        """The wiring capacitance on a device's body and gate, {(port, net): farad}, scaled with its width."""
        scale = width_um / self.width_um[role]
        return {(port, net): farad * scale for (owner, port, net), farad in (self.internal_f or {}).items() if owner == role}

    def grounded(self, net, widths):
        """The whole wiring capacitance of an RF net less what reaches the devices' bodies and gates."""
        found = self.net(net, widths)
        for (role, _, owner), farad in (self.internal_f or {}).items():
            if owner == net:
                found -= farad * widths.get(role, self.width_um[role]) / self.width_um[role]
        return max(found, 0.0)

    def drain(self, role, width_um):
        """Bus resistance scales from the drawn width as 1/width."""
        return self.drain_ohm[role] * self.width_um[role] / width_um

    def source(self, role, width_um):
        return self.source_ohm[role] * self.width_um[role] / width_um

    def coupling(self, role, width_um):
        return self.coupling_f[role] * width_um / self.width_um[role]

    def moved(self, found, net, widths):
        for role, width in widths.items():
            found += self.wiring_f_um * (width - self.width_um[role]) * DEVICE_NETS[role].count(net)
        return max(found, 0.0)

    def net(self, net, widths):
        """The whole wiring capacitance of an RF net, with each device's terminal wiring moved to its width."""
        return self.moved(self.net_f[net], net, widths)

    def node(self, net, widths):
        """The same without the RF lines, the wiring that a shunt's tank must tune out with its device."""
        return self.moved(self.node_f[net], net, widths)

    def h(self, name):
        if name not in self.line_h:
            raise SwitchError(f"the parasitics hold no line, lead or ground named {name}")
        return self.line_h[name]

    def branch_h(self, role):
        """Leads in the inductor's branch only: the cap lead pair, and the coil's own where it has one."""
        return self.h(f"cap_{role}") + self.line_h.get(f"coil_{role}", 0.0)

    def ring_to_ground(self, role):
        """A ring's resistance to AC ground with every other ring held there, for a stage taken alone."""
        conductance = 1 / self.ring_ohm[role]
        conductance += sum(1 / ohm for pair, ohm in self.ring_link_ohm.items() if role in pair)
        return 1 / conductance


NO_LAYOUT = Layout()

# The RF net at each shunt's node, and the RF net of each drawn line
NODE_NETS = {"tx_shunt": "TX", "rx_shunt1": "rx_mid", "rx_shunt2": "RX"}
DEVICE_NETS = {"tx_series": ("ANT", "TX"), "tx_shunt": ("TX",), "rx_series": ("ANT", "rx_mid"),
               "rx_shunt1": ("rx_mid",), "rx_shunt2": ("RX",)}
LINE_NETS = {"ant": "ANT", "tx": "TX", "tx_port": "TX", "rx": "rx_mid", "link_la": "rx_mid", "link_lb": "RX", "rx_port": "RX"}
# Where each device's terminals join the drawn network, and the line or ground strap in series with its source,
# as the lines file places them
DRAIN_NETS  = {"tx_series": "ANT", "tx_shunt": "TX", "rx_series": "ANT", "rx_shunt1": "rx_mid", "rx_shunt2": "RX"}
SOURCE_NETS = {"tx_series": "TX", "tx_shunt": None, "rx_series": "rx_mid", "rx_shunt1": None, "rx_shunt2": None}
SOURCE_LINES = {"tx_series": "tx", "tx_shunt": "ground_tx_shunt", "rx_series": "rx",
                "rx_shunt1": "ground_rx_shunt1", "rx_shunt2": "ground_rx_shunt2"}
# The lines that feed each shunt's node, which the resonance bench cuts
FEEDING = {"tx_shunt": ("tx", "tx_port"), "rx_shunt1": ("rx", "link_la"), "rx_shunt2": ("link_lb", "rx_port")}


@dataclass(frozen=True)
class Inputs:
    points: dict          # {(corner, temp): FitPoint}
    caps: dict            # {(corner, temp): cap_cmim area factor}
    rows: tuple
    layout: Layout
    rings: dict = None    # {(corner, temp): five-port device fit without the model's layout estimate}


def _number(table, key, path):
    item = table.get(key) if isinstance(table, dict) else None
    if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
        raise SwitchError(f"{path}: {key} must be a number, not {item!r}")
    return float(item)


def read_rows(limits):
    table = tomlfile.read(limits, SwitchError)
    rows = []
    for entry in table.get("spec", []):
        figure = entry.get("figure", "")
        bench, _, name = figure.partition(".")
        if bench != "sparam" or entry.get("stretch"):
            continue
        if name not in FIGURES:
            raise SwitchError(f"{limits}: row {entry.get('name')!r} names {figure}, which the switch network does not give")
        rows.append(Row(entry["name"], name, entry.get("min"), entry.get("max")))
    found = {row.figure for row in rows}
    if found != set(FIGURES):
        raise SwitchError(f"{limits}: no binding sparam row for {', '.join(sorted(set(FIGURES) - found))}")
    rows += [Row(name, figure, least) for figure, (name, least) in DERIVED.items()]
    return tuple(rows)


def read_wiring(path, cell="switch_fet_w60", point=TUNE_POINT):
    """Bus resistance times width, from the own extraction of one device cell."""
    table = tomlfile.read(path, SwitchError)
    for entry in table.get("point", []):
        if entry.get("cell") == cell and (entry.get("corner"), entry.get("temp")) == point:
            width = float(cell.rpartition("_w")[2])
            return _number(entry, "wiring_ohm", path) * width, width
    raise SwitchError(f"{path}: holds no wiring of {cell} at {point[0]} {point[1]:g} C")


def read_resonance(path, cell="resonator_w60"):
    """(device wiring in F, resonator wiring in F, branch lead in H, tank lead in H) of one drawn resonator."""
    table = tomlfile.read(path, SwitchError)
    found = [entry for entry in table.get("resonator", []) if isinstance(entry, dict) and entry.get("cell") == cell]
    if len(found) != 1:
        raise SwitchError(f"{path}: holds {len(found)} resonators named {cell}, not one")
    entry = found[0]
    device = (_number(entry, "extracted_device_ff", path) - _number(entry, "schematic_device_ff", path)) * 1e-15
    return (device, _number(entry, "wiring_ff", path) * 1e-15,
            _number(entry, "lead_inductor_ph", path) * 1e-12, _number(entry, "lead_tank_ph", path) * 1e-12)


def planned_layout(extraction, resonance):
    ohm_um, width = read_wiring(extraction)
    device_f, resonator_f, branch_h, tank_h = read_resonance(resonance)
    fixed = {name: inductor.bar_inductance_h(length, line_width, inductor.METAL_THICKNESS_UM[metal])
             for name, (metal, length, line_width) in FIXED_LINES.items()}
    return Layout(True, fixed["link"], fixed["ground"], branch_h, tank_h, ohm_um, device_f / width,
                  COUPLING_W60_F / width, resonator_f)


def read_drawn(path, wiring_f_um=0.0):
    """The Drawn terms of a parasitics.toml."""
    from bonpole import parasitics
    try:
        table = parasitics.read(path)
    except parasitics.ParasiticsError as error:
        raise SwitchError(str(error)) from None
    devices = {entry["role"]: entry for entry in table["device"]}
    missing = [role for role in ROLES if role not in devices]
    if missing:
        raise SwitchError(f"{path} holds no device {', '.join(missing)}")
    lines = {entry["name"]: entry for entry in table["line"]}
    missing = [name for name in LINE_NETS if name not in lines]
    if missing:
        raise SwitchError(f"{path} holds no line {', '.join(missing)}")
    rings = {entry.get("role"): entry for entry in table.get("ring", [])}
    missing = [role for role in ROLES if role not in rings]
    if missing:
        raise SwitchError(f"{path} holds no isolbox ring of {', '.join(missing)}")
    links = {}
    for entry in table.get("ring_link", []):
        pair = (entry.get("first"), entry.get("second"))
        if not set(pair) <= set(ROLES) or pair[0] == pair[1]:
            raise SwitchError(f"{path}: a ring link joins {pair}, not two rings of the switch")
        links[pair] = entry["ohm"]

    internal = {}
    entries = {entry.get("role"): entry for entry in table.get("internal", [])}
    missing = [role for role in ROLES if role not in entries]
    if missing:
        raise SwitchError(f"{path} holds no body and gate wiring of {', '.join(missing)}")
    for role, entry in entries.items():
        for port, name in (("b", "body"), ("g", "gate")):
            for net, farad in entry[f"{name}_ff"].items():
                internal[role, port, net] = farad * 1e-15
            internal[role, port, None] = entry[f"{name}_ground_ff"] * 1e-15
        internal[role, "bg", None] = entry["body_gate_ff"] * 1e-15

    line_f = {name: line_capacitance_f(lines[name]["length_um"], lines[name]["width_um"]) for name in LINE_NETS}
    net_f = {entry["net"]: entry["wiring_ff"] * 1e-15 for entry in table["net"]}
    node_f = {net: max(value - sum(line_f[name] for name, owner in LINE_NETS.items() if owner == net), 0.0)
              for net, value in net_f.items()}
    return Drawn({role: devices[role]["drain_ohm"] for role in ROLES}, {role: devices[role]["source_ohm"] for role in ROLES},
                 {role: devices[role]["coupling_ff"] * 1e-15 for role in ROLES}, net_f, node_f,
                 {name: entry["inductance_ph"] * 1e-12 for name, entry in lines.items()},
                 {entry["role"]: entry["coil_ohm"] for entry in table["resonator"]},
                 {role: devices[role]["fingers"] * FINGER_UM for role in ROLES}, wiring_f_um,
                 {role: rings[role]["pin_ohm"] for role in ROLES}, links, line_f, internal)


def read_rings(path, corners, temperatures):
    """{(corner, temp): five-port device fit} of a fit_drawn.toml at every point of the limits."""
    from bonpole import drawn_fit
    try:
        fitted = drawn_fit.read(path)
    except (drawn_fit.DrawnFitError, OSError) as error:
        raise SwitchError(str(error)) from None
    return at_every_point(fitted, corners, temperatures, path)


def at_every_point(fitted, corners, temperatures, path):
    """{(corner, temp): fitted point} at every point of the limits; a point that the fit lacks fails."""
    found = {}
    for corner in corners:
        for temp in temperatures:
            point = fitted.get((corner.name, float(temp)))
            if point is None:
                raise SwitchError(f"{path}: holds no fitted point {corner.name} {temp:g} C")
            found[corner.name, float(temp)] = point
    return found


def read_inputs(limits, fit_path, extraction, resonance, drawn=None, fit_drawn=None):
    """The fit, the corners and rows, and the layout terms: planned, or drawn with the five-port device fit."""
    if (drawn is None) != (fit_drawn is None):
        raise SwitchError("the drawn terms and the five-port device fit go together: give both or neither")
    corners, temperatures = ngspice.read_limits(limits)
    try:
        fitted = fit.read(fit_path)
    except fit.FitError as error:
        raise SwitchError(str(error)) from None
    points = at_every_point(fitted, corners, temperatures, fit_path)
    caps = {(corner.name, float(temp)): CAP_CORNER[corner.cap] for corner in corners for temp in temperatures}
    layout = planned_layout(extraction, resonance)
    if drawn is None:
        return Inputs(points, caps, read_rows(limits), layout)
    rings = read_rings(fit_drawn, corners, temperatures)
    layout = replace(layout, drawn=read_drawn(drawn, drawn_wiring_f_um(resonance, rings[TUNE_POINT])))
    return Inputs(points, caps, read_rows(limits), layout, rings)


def drawn_wiring_f_um(resonance, ring_point, cell="resonator_w60"):
    """Terminal wiring per um of the extracted device cell against the five-port fit at pre_layout=0: its
    drain with source and ring grounded, less the same of the bare device, over its width."""
    table = tomlfile.read(resonance, SwitchError)
    found = [entry for entry in table.get("resonator", []) if isinstance(entry, dict) and entry.get("cell") == cell]
    if len(found) != 1:
        raise SwitchError(f"{resonance}: holds {len(found)} resonators named {cell}, not one")
    device = found[0].get("device", "")
    width = float(device.rpartition("_w")[2]) if device.startswith("switch_fet_w") else None
    if not width:
        raise SwitchError(f"{resonance}: the {cell} resonator names no device cell of a width")
    y = ring_point.admittance(width, False, [TUNE_HZ], ports=("d", "s", "r"))[0, 0, 0]
    bare = y.imag / (2 * np.pi * TUNE_HZ)
    return (_number(found[0], "extracted_device_ff", resonance) * 1e-15 - bare) / width


# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Tank:
    spiral: Spiral
    cap_um: float


@dataclass(frozen=True)
class Design:
    fingers: dict         # {role: fingers of FINGER_UM}
    tanks: dict           # {shunt role: Tank}
    link: Spiral
    lines: dict           # {line: length in um}
    bleed_ohm: float = BLEED_OHM

    def width_um(self, role):
        return self.fingers[role] * FINGER_UM

    def line_h(self, name):
        return inductor.bar_inductance_h(self.lines[name], LINE_WIDTH_UM, inductor.METAL_THICKNESS_UM[LINE_METAL])


def cap_f(side_um, factor=1.0):
    return inductor.cmim_capacitance_f(side_um, side_um, factor)


def coil(spiral):
    """(L, series R, substrate C at each terminal) of the inductor2 model."""
    return inductor.inductance_h(spiral), inductor.series_resistance_ohm(spiral), inductor.substrate_capacitance_f(spiral)


# ----------------------------------------------------------------------------
# Network
# ----------------------------------------------------------------------------

def device(point, width_um, on, layout, omega):
    """The fitted device with its planned bus resistance, terminal wiring and drain to source coupling."""
    pi = point.device(width_um, on, omega / (2 * np.pi))
    z = pi.z + layout.wiring_ohm_um / width_um
    if layout.coupling_f_um:
        z = 1 / (1 / z + 1j * omega * layout.coupling_f_um * width_um)
    wiring = 1j * omega * layout.wiring_f_um * width_um
    return Pi(z, pi.ya + wiring, pi.yb + wiring)


def tank_admittance(spiral, capacitance, layout, omega):
    """The resonator between P and N with its planned leads, substrate capacitance left out."""
    inductance, resistance, _ = coil(spiral)
    branch = resistance + 1j * omega * (inductance + layout.branch_h)
    inner = 1 / branch + 1j * omega * capacitance
    return 1 / (1j * omega * layout.tank_h + 1 / inner) if layout.tank_h else inner


def stage(point, width_um, on, tank, factor, layout, omega, grounded=True):
    """A shunt device with its resonator across it, from its RF node to ground."""
    pi = device(point, width_um, on, layout, omega)
    substrate = 1j * omega * coil(tank.spiral)[2]
    z = 1 / (1 / pi.z + tank_admittance(tank.spiral, cap_f(tank.cap_um, factor), layout, omega))
    ya = pi.ya + substrate + 1j * omega * layout.resonator_wiring_f
    yb = pi.yb + substrate
    if not grounded:
        return Shunt(ya + 1 / (z + 1 / yb))
    parts = [Pi(z, ya, yb)]
    if layout.ground_h:
        parts.append(Series(1j * omega * layout.ground_h))
    return ShuntPath(tuple(parts))


def link(spiral, layout, omega):
    inductance, resistance, substrate = coil(spiral)
    parts = [Pi(resistance + 1j * omega * inductance, 1j * omega * substrate, 1j * omega * substrate)]
    if layout.link_h:
        parts.append(Series(1j * omega * layout.link_h))
    return parts


def line_capacitance_f(length_um, width_um=LINE_WIDTH_UM):
    """TopMetal2 line to substrate, by the area and edge values of the inductor model."""
    return (inductor.AREA_CAP_F_UM2 * width_um + 2 * inductor.EDGE_CAP_F_UM) * length_um


def line(design, layout, name, omega):
    """An RF line as a pi section: its inductance with half its substrate capacitance at each end."""
    if not layout.lines:
        return []
    end = 1j * omega * line_capacitance_f(design.lines[name]) / 2
    return [Pi(1j * omega * design.line_h(name), end, end)]


def network(design, point, factor, layout, transmit, frequencies=FREQUENCIES_HZ, faults=()):
    """The switch in one mode on the schematic or planned terms. faults: rx_shunt_half, rx_shunt1_open,
    tx_series_cut."""
    if layout.drawn is not None:
        raise SwitchError("the drawn terms are simulated by drawn_circuit, not by the ladder network")
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    width = faulted_widths(design, faults)
    bleed = Shunt(np.full_like(omega, 1 / design.bleed_ohm, dtype=complex))

    def shunt(role, on, grounded=True):
        return stage(point, width[role], on, design.tanks[role], factor, layout, omega, grounded)

    tx = [device(point, width["tx_series"], transmit, layout, omega), *line(design, layout, "tx", omega),
          shunt("tx_shunt", not transmit), bleed]
    rx = [device(point, width["rx_series"], not transmit, layout, omega), *line(design, layout, "rx", omega),
          shunt("rx_shunt1", transmit, "rx_shunt1_open" not in faults), *link(design.link, layout, omega),
          shunt("rx_shunt2", transmit), bleed]
    return Switch(tx=tuple(tx), rx=tuple(rx), feed=(bleed, *line(design, layout, "ant", omega)))


def faulted_widths(design, faults):
    width = {role: design.width_um(role) for role in ROLES}
    if "rx_shunt_half" in faults:
        width["rx_shunt1"] /= 2
        width["rx_shunt2"] /= 2
    if "tx_series_cut" in faults:
        width["tx_series"] /= 3
    return width


def states(transmit):
    """Which devices conduct in a mode."""
    return {"tx_series": transmit, "tx_shunt": not transmit, "rx_series": not transmit,
            "rx_shunt1": transmit, "rx_shunt2": transmit}


# ----------------------------------------------------------------------------
# Drawn network
# ----------------------------------------------------------------------------
# On the drawn terms the switch is solved by nodes, as the sparam bench sees
# the extraction. Each RF net holds its wiring capacitance, RF lines included,
# and every line is a bare inductance where the lines file inserts it. Each
# device is its five-port fit: the wiring that reaches its body and gate sits
# on those ports, and its isolbox ring on a VDD node of its own, which returns
# to the VDD pin, and to the other rings, through the extracted wiring.

PORTS = ("ANT_port", "TX_port", "RX_port")
BENCH_OHM = 50.0


def tank_leads(layout, role, omega):
    """(outside, branch, strap) impedances of a shunt's resonator leads as drawn. Coil and cap meet inside the
    cell, so the P lead, the port leads and the wiring from the coil's pins lie in series with the whole tank,
    the cap lead and the coil's own lead in the coil's branch of the loop, and the N strap from the joined N
    side to ground."""
    drawn = layout.drawn
    outside = drawn.coil_ohm[role] + 1j * omega * (drawn.h(f"p_lead_{role}") + drawn.h(f"ports_{role}"))
    return outside, 1j * omega * drawn.branch_h(role), 1j * omega * drawn.h(f"n_strap_{role}")


def split_tank(layout, role, spiral, capacitance, omega):
    """Admittance of a shunt's resonator from its node to ground, its leads placed as drawn (tank_leads).

    Inside the outside leads the loop has three nodes besides ground: the
    joined P side, the coil's end of its branch lead and the joined N side,
    with the coil's substrate capacitance at the coil's two ends. They are
    eliminated in closed form, because the tuning calls this in its loops."""
    inductance, resistance, substrate = coil(spiral)
    outside, branch, strap = tank_leads(layout, role, omega)
    sub, cap = 1j * omega * substrate, 1j * omega * capacitance
    coil_y = 1 / (resistance + 1j * omega * inductance)

    # A lead of no inductance joins its two nodes, and the network is then series-parallel
    if not np.any(strap):
        inner = cap + 1 / (branch + 1 / (sub + coil_y))
    elif not np.any(branch):
        inner = sub + 1 / (1 / (cap + coil_y) + 1 / (sub + 1 / strap))
    else:
        branch_y, ground_y = 1 / branch, sub + 1 / strap
        joined_p = branch_y + cap
        coil_end = branch_y + sub + coil_y
        joined_n = cap + coil_y + ground_y
        det = coil_end * joined_n - coil_y ** 2
        inner = joined_p - (branch_y ** 2 * joined_n + 2 * branch_y * cap * coil_y + cap ** 2 * coil_end) / det
    return 1 / (outside + 1 / inner)


def add_tank(circuit, layout, role, tank, capacitance, omega, net, back=None):
    """A shunt's resonator between net and back (None for ground), as split_tank places it."""
    if back is None:
        circuit.add(net, None, split_tank(layout, role, tank.spiral, capacitance, omega), f"tank:{role}")
        return
    inductance, resistance, substrate = coil(tank.spiral)
    outside, branch, strap = tank_leads(layout, role, omega)
    joined_p, coil_p, joined_n = (f"{role}.{name}" for name in ("joined_p", "coil_p", "joined_n"))
    circuit.add(net, joined_p, 1 / outside, f"tank:{role}")
    circuit.add(joined_p, coil_p, 1 / branch, f"tank:{role}")
    circuit.add(coil_p, joined_n, 1 / (resistance + 1j * omega * inductance), f"tank:{role}")
    circuit.add(coil_p, None, 1j * omega * substrate, f"tank:{role}")
    circuit.add(joined_n, None, 1j * omega * substrate, f"tank:{role}")
    circuit.add(joined_p, joined_n, 1j * omega * capacitance, f"tank:{role}")
    circuit.add(joined_n, back, 1 / strap, f"tank:{role}")


def add_device(circuit, ring_point, drawn, role, width_um, on, frequencies, nets=None, gate_ohm=RESISTOR_MOST):
    """A device's five-port fit with the wiring capacitance that reaches its body and gate; its terminals.

    nets renames the RF nets of that wiring, and an RF net it leaves out is taken as ground. The fit holds the
    gate behind RESISTOR_MOST, so a gate resistor sized to gate_ohm scales the conductance of that branch."""
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    terminals = tuple(f"{role}.{port}" for port in ("d", "s", "ring", "b", "g"))
    circuit.add_block(terminals, ring_point.admittance(width_um, on, frequencies), f"device:{role}")
    if gate_ohm != RESISTOR_MOST:
        resistor = ring_point.branches(width_um, on, frequencies)["g0"].real
        circuit.add(terminals[4], None, resistor * (RESISTOR_MOST / gate_ohm - 1) + 0j, f"gate:{role}")
    for (port, net), farad in drawn.internal(role, width_um).items():
        if port == "bg":
            circuit.add(terminals[3], terminals[4], 1j * omega * farad, f"internal:{role}")
            continue
        where = net if nets is None or net is None else nets.get(net)
        circuit.add(f"{role}.{port}", where, 1j * omega * farad, f"internal:{role}")
    return terminals


def drawn_circuit(design, inputs, key, transmit, frequencies=FREQUENCIES_HZ, faults=()):
    layout, rings = inputs.layout, inputs.rings
    drawn = layout.drawn
    if drawn is None or rings is None:
        raise SwitchError("the drawn network needs the drawn terms and the five-port device fit")
    frequencies = np.asarray(frequencies, dtype=float)
    omega = 2 * np.pi * frequencies
    width = faulted_widths(design, faults)
    conducting = states(transmit)
    opened = "rx_shunt1_open" in faults
    circuit = twoport.Circuit()

    def inductor(name):
        return 1 / (1j * omega * drawn.h(name))

    # Ports, their bleeds and port lines
    for port in PORTS:
        circuit.add(port, None, np.full_like(omega, 1 / design.bleed_ohm, dtype=complex), f"bleed:{port}")
    circuit.add("ANT_port", "ANT", inductor("ant"), "line:ant")
    circuit.add("TX", "TX_port", inductor("tx_port"), "line:tx_port")
    circuit.add("RX", "RX_port", inductor("rx_port"), "line:rx_port")
    for net in ("ANT", "TX", "rx_mid", "RX"):
        circuit.add(net, None, 1j * omega * drawn.grounded(net, width), f"wiring:{net}")

    # Devices and their rings
    for role in ROLES:
        terminals = add_device(circuit, rings[key], drawn, role, width[role], conducting[role], frequencies,
                               gate_ohm=gate_ohm(inputs, width[role]))
        circuit.add(terminals[0], DRAIN_NETS[role], np.full_like(omega, 1 / drawn.drain(role, width[role]), dtype=complex),
                    f"drain:{role}")
        source = drawn.source(role, width[role]) + 1j * omega * drawn.h(SOURCE_LINES[role])
        if not (opened and role == "rx_shunt1"):
            circuit.add(terminals[1], SOURCE_NETS[role], 1 / source, f"line:{SOURCE_LINES[role]}")
        if SOURCE_NETS[role] is not None and drawn.coupling_f[role]:
            circuit.add(DRAIN_NETS[role], SOURCE_NETS[role], 1j * omega * drawn.coupling(role, width[role]), f"coupling:{role}")
        circuit.add(terminals[2], None, np.full_like(omega, 1 / drawn.ring_ohm[role], dtype=complex), f"ring:{role}")
    for (first, second), ohm in drawn.ring_link_ohm.items():
        circuit.add(f"{first}.ring", f"{second}.ring", np.full_like(omega, 1 / ohm, dtype=complex), f"ring:{first}:{second}")

    # Resonators; an opened shunt ground leaves its tank on the floating source
    factor = inputs.caps[key]
    for role in SHUNTS:
        back = f"{role}.s" if opened and role == "rx_shunt1" else None
        tank = design.tanks[role]
        add_tank(circuit, layout, role, tank, cap_f(tank.cap_um, factor), omega, NODE_NETS[role], back)

    # Link coil between its two lines
    inductance, resistance, substrate = coil(design.link)
    circuit.add("rx_mid", "link.a", inductor("link_la"), "line:link_la")
    circuit.add("link.a", "link.b", 1 / (resistance + 1j * omega * inductance), "link")
    circuit.add("link.a", None, 1j * omega * substrate, "link")
    circuit.add("link.b", None, 1j * omega * substrate, "link")
    circuit.add("link.b", "RX", inductor("link_lb"), "line:link_lb")
    return circuit


def drawn_s(design, inputs, key, transmit, frequencies=FREQUENCIES_HZ, faults=()):
    """Three-port S matrix (ANT, TX, RX) of the drawn network in one mode."""
    return drawn_circuit(design, inputs, key, transmit, frequencies, faults).s(PORTS)


def point_figures(design, inputs, key, layout=None, frequencies=FREQUENCIES_HZ, faults=(), method=twoport.cascade_s):
    layout = inputs.layout if layout is None else layout
    if layout.drawn is not None:
        if layout is not inputs.layout:
            inputs = replace(inputs, layout=layout)
        return twoport.figures_of_s(drawn_s(design, inputs, key, True, frequencies, faults),
                                    drawn_s(design, inputs, key, False, frequencies, faults))
    point, factor = inputs.points[key], inputs.caps[key]
    return twoport.figures(network(design, point, factor, layout, True, frequencies, faults),
                           network(design, point, factor, layout, False, frequencies, faults), method=method)


def zero_crossing(susceptance, low=20e9, high=80e9, what="a node"):
    """Where a susceptance rises through zero between low and high, by bisection."""
    if not susceptance(low) < 0 <= susceptance(high):
        raise SwitchError(f"{what} has no resonance from {low / 1e9:g} to {high / 1e9:g} GHz")
    for _ in range(60):
        middle = (low + high) / 2
        if susceptance(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def node_susceptance(design, inputs, role, key, frequency_hz):
    """The susceptance at a shunt's node as the resonance bench reads it: ANT driven through 50 ohm, TX and RX
    loaded with 50 ohm, in the mode that holds the shunt off, and the current of its feeding lines into the node
    over the node's voltage."""
    transmit = role == "tx_shunt"
    net = NODE_NETS[role]
    omega = 2 * np.pi * np.atleast_1d(frequency_hz)
    circuit = drawn_circuit(design, inputs, key, transmit, omega / (2 * np.pi))
    for port in PORTS:
        circuit.add(port, None, np.full_like(omega, 1 / BENCH_OHM, dtype=complex), "bench")
    y = circuit.matrix()
    drive = np.zeros(y.shape[:-1], dtype=complex)
    drive[..., circuit.nodes["ANT_port"]] = 1 / BENCH_OHM
    volts = np.linalg.solve(y, drive[..., None])[..., 0]
    current = 0
    for tag, nodes, value in circuit.elements:
        if tag.startswith("line:") and tag[5:] in FEEDING[role]:
            here = circuit.nodes[net]
            there = nodes[0] if nodes[1] == here else nodes[1]
            current = current + value[..., 0, 0] * (volts[..., there] - volts[..., here])
    return (current / volts[..., circuit.nodes[net]]).imag


def node_resonance_hz(design, inputs, role, key=TUNE_POINT):
    """Where a shunt's node resonates in the resonance bench's reading, RF lines and couplings in place."""
    return zero_crossing(lambda frequency: node_susceptance(design, inputs, role, key, frequency)[0],
                         what=f"the {role} node")


# ----------------------------------------------------------------------------
# Table of rows
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Worst:
    row: Row
    value: float
    point: tuple
    frequency_hz: float

    @property
    def margin(self):
        return self.row.margin(self.value)


def worst_of(row, values):
    """The worst (value, key, frequency) of a row over {key: values over frequency}."""
    sense = min if row.least is not None else max
    best = None
    for key in sorted(values, key=lambda item: (item[0], item[1])):
        array = np.asarray(values[key], dtype=float)
        if array.size != len(FREQUENCIES_HZ) or not np.all(np.isfinite(array)):
            raise SwitchError(f"{row.name} at {key[0]} {key[1]:g} C is not a finite figure at every frequency")
        index = int(np.argmin(array) if sense is min else np.argmax(array))
        candidate = (float(array[index]), key, float(FREQUENCIES_HZ[index]))
        if best is None or (candidate[0] < best[0] if sense is min else candidate[0] > best[0]):
            best = candidate
    if best is None:
        raise SwitchError(f"{row.name} has no value at any point")
    return Worst(row, *best)


def table(design, inputs, layout=None, faults=()):
    """Worst of every row over the points and frequencies."""
    figures = {key: point_figures(design, inputs, key, layout, faults=faults) for key in inputs.points}
    return {row.name: worst_of(row, {key: values[row.figure] for key, values in figures.items()}) for row in inputs.rows}


def failing(rows):
    """Names of the rows of a table whose worst point misses its limit."""
    return [name for name, worst in rows.items() if worst.margin < 0]


def score(rows):
    """Lexicographic objective: the least margin up to MARGIN_DB, the sum of the margins each up to MARGIN_DB,
    then, once every row holds MARGIN_DB, isolation towards its cap from either side, and last the insertion
    losses."""
    margins = [worst.margin for worst in rows.values()]
    least, spread = min(margins), sum(min(margin, MARGIN_DB) for margin in margins)
    isolation = min(worst.value for worst in rows.values() if worst.row.figure == "iso_tx_rx_db")
    loss = sum(worst.value for worst in rows.values() if worst.row.figure in ("il_tx_db", "il_rx_db"))
    if least < MARGIN_DB:
        return (least, spread, 0.0, 0.0)
    return (MARGIN_DB, spread, min(isolation, ISOLATION_CAP) - max(isolation - ISOLATION_CAP, 0.0), -loss)


def better(new, old, step=IMPROVE_DB, slack=IMPROVE_DB / 10):
    """Whether new beats old by more than step at some level, losing no more than slack at the levels before."""
    for first, second in zip(new, old):
        if first > second + step:
            return True
        if first < second - slack:
            return False
    return False


# ----------------------------------------------------------------------------
# Resonators
# ----------------------------------------------------------------------------

def coils():
    """Every inductor2 of the project's track width and spacing, by rising inductance."""
    found = []
    for turns in COIL_TURNS:
        least = inductor.min_diameter_um(COIL_W_UM, COIL_S_UM, turns)
        first = math.ceil(least / inductor.EVEN_GRID_UM - 1e-6) * inductor.EVEN_GRID_UM
        diameters = [least] + [round(first + step, 2) for step in np.arange(0.0, COIL_D_MAX_UM - first + 1e-9, 1.0) if first + step > least + 1e-9]
        for diameter in diameters:
            found.append(Spiral(COIL_W_UM, COIL_S_UM, round(diameter, 3), turns))
    return sorted(found, key=lambda spiral: (inductor.inductance_h(spiral), spiral.outer_um))


def node_admittance(point, width_um, tank, layout, omega, cap_farad=None):
    """Admittance into the off shunt stage with its source grounded, at the tuning point, on planned terms."""
    pi = device(point, width_um, False, layout, omega)
    capacitance = cap_f(tank.cap_um) if cap_farad is None else cap_farad
    across = tank_admittance(tank.spiral, capacitance, layout, omega)
    return pi.ya + 1 / pi.z + across + 1j * omega * (coil(tank.spiral)[2] + layout.resonator_wiring_f)


def newton_capacitance(admittance):
    """Ctune that zeroes the susceptance of admittance(capacitance); Newton steps from none."""
    capacitance = 0.0
    for _ in range(6):
        value = admittance(capacitance).imag
        slope = (admittance(capacitance + 1e-16).imag - value) / 1e-16
        capacitance -= value / slope
    return float(capacitance)


def tuning_f(point, width_um, spiral, layout, omega=2 * np.pi * TUNE_HZ):
    """Ctune that zeroes the susceptance of the off stage at TUNE_HZ."""
    tank = Tank(spiral, inductor.CMIM_MIN_UM)
    return newton_capacitance(lambda capacitance: node_admittance(point, width_um, tank, layout, omega, capacitance))


def largest_tank(tune, candidates, what):
    """The largest coil whose Ctune, by tune(spiral), stays drawable with room on both sides, and that Ctune."""
    chosen = None
    for spiral in candidates:
        capacitance = tune(spiral)
        if capacitance < TUNE_LEAST_F:
            break
        side = inductor.cmim_side_um(capacitance)
        if side <= CAP_MOST_UM:
            chosen = Tank(spiral, side)
    if chosen is None:
        raise SwitchError(f"no inductor2 of {COIL_W_UM:g} um track tunes {what} with a cap_cmim of "
                          f"{TUNE_LEAST_F * 1e15:g} fF or more")
    return chosen


def choose_tank(point, width_um, layout, candidates):
    return largest_tank(lambda spiral: tuning_f(point, width_um, spiral, layout), candidates,
                        f"a {width_um:g} um shunt device at {TUNE_HZ / 1e9:g} GHz")


# ----------------------------------------------------------------------------
# Resonators on the drawn terms
# ----------------------------------------------------------------------------

def stage_admittance(ring_point, width_um, layout, role, omega, wiring_f, tank=None, cap_farad=None, gate=RESISTOR_MOST):
    """Admittance into a shunt's node with its device off: the five-port with its drain and source wiring,
    its ring to AC ground through the VDD wiring, its ground strap, the tank with its coil's substrate
    capacitance, and wiring_f at the node."""
    drawn = layout.drawn
    frequencies = np.atleast_1d(omega) / (2 * np.pi)
    omega = 2 * np.pi * frequencies
    circuit = twoport.Circuit()
    d, s, ring, _, _ = add_device(circuit, ring_point, drawn, role, width_um, False, frequencies, {NODE_NETS[role]: "node"},
                                  gate)
    circuit.add(d, "node", np.full_like(omega, 1 / drawn.drain(role, width_um), dtype=complex))
    circuit.add(s, None, 1 / (drawn.source(role, width_um) + 1j * omega * drawn.h(SOURCE_LINES[role])))
    circuit.add(ring, None, np.full_like(omega, 1 / drawn.ring_to_ground(role), dtype=complex))
    circuit.add("node", None, 1j * omega * wiring_f)
    if tank is not None:
        capacitance = cap_f(tank.cap_um) if cap_farad is None else cap_farad
        add_tank(circuit, layout, role, tank, capacitance, omega, "node")
    return circuit.port_admittance(["node"])[..., 0, 0]


def own_wiring_f(layout, role, width_um):
    """The grounded wiring at a shunt's node less its RF lines, with its own terminal wiring at width_um; the
    part on the bodies and gates is placed there."""
    drawn, net = layout.drawn, NODE_NETS[role]
    found = drawn.node(net, {role: width_um})
    for (owner, _, where), farad in (drawn.internal_f or {}).items():
        if where == net:
            found -= farad * (width_um / drawn.width_um[owner] if owner == role else 1.0)
    return max(found, 0.0)


def drawn_tuning_f(ring_point, width_um, spiral, layout, role, target_hz, gate=RESISTOR_MOST):
    """Ctune that puts the device with its tank and own wiring at target_hz."""
    omega = 2 * np.pi * target_hz
    rest = stage_admittance(ring_point, width_um, layout, role, omega, own_wiring_f(layout, role, width_um), gate=gate)[0]
    return newton_capacitance(lambda capacitance: rest + split_tank(layout, role, spiral, capacitance, omega))


def choose_drawn_tank(ring_point, width_um, layout, candidates, role, target_hz, gate=RESISTOR_MOST):
    omega = 2 * np.pi * target_hz
    rest = stage_admittance(ring_point, width_um, layout, role, omega, own_wiring_f(layout, role, width_um), gate=gate)[0]
    return largest_tank(lambda spiral: newton_capacitance(lambda capacitance: rest + split_tank(layout, role, spiral,
                                                                                                capacitance, omega)),
                        candidates, f"the {width_um:g} um {role} at {target_hz / 1e9:g} GHz")


def drawn_tank_hz(ring_point, width_um, tank, layout, role, gate=RESISTOR_MOST):
    """Where the device with its tank and own wiring, the RF lines left out, resonates."""
    wiring = own_wiring_f(layout, role, width_um)
    return zero_crossing(lambda frequency: stage_admittance(ring_point, width_um, layout, role, 2 * np.pi * frequency,
                                                            wiring, tank, gate=gate)[0].imag,
                         what=f"the {width_um:g} um {role} with its tank")


def whole_node_hz(ring_point, width_um, tank, layout, role, gate=RESISTOR_MOST):
    """The same stage with the whole grounded wiring of its net, RF lines included: near where the node
    resonates in the switch."""
    wiring = layout.drawn.grounded(NODE_NETS[role], {role: width_um})
    return zero_crossing(lambda frequency: stage_admittance(ring_point, width_um, layout, role, 2 * np.pi * frequency,
                                                            wiring, tank, gate=gate)[0].imag,
                         what=f"the {width_um:g} um {role} with its tank and net")


def tank_resonance_hz(design, inputs, role, key=TUNE_POINT):
    width = design.width_um(role)
    return drawn_tank_hz(inputs.rings[key], width, design.tanks[role], inputs.layout, role, gate_ohm(inputs, width))


def gate_ohm(inputs, width_um):
    """The gate resistor that the record sizes for a device of width_um."""
    return resistors(inputs, width_um)["gate"]["ohms"]


def target_index(frequency_hz):
    """The grid target nearest a resonance."""
    return int(np.argmin([abs(target - frequency_hz) for target in TANK_TARGETS_HZ]))


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

class Search:
    """Bounded coordinate descent over finger counts, link coil and line lengths."""

    def __init__(self, inputs, start=None):
        self.inputs = inputs
        self.start = start
        self.point = inputs.points[TUNE_POINT]
        self.candidates = coils()
        self.links = [spiral for spiral in self.candidates if spiral.turns == 1]
        self.tanks = {}
        self.evaluations = 0
        self.trace = []
        self.stopped = False
        self._start_targets = None

    def drawn(self):
        return self.inputs.layout.drawn is not None

    def tank(self, fingers, role, target):
        key = (fingers, role, target) if self.drawn() else (fingers, None, None)
        if key not in self.tanks:
            if self.drawn():
                # A target that would tune the lines' capacitance past 39 GHz as well is held to the one below it,
                # and one that leaves the whole node under NODE_LEAST_HZ is raised to the one above
                ring_point, width = self.inputs.rings[TUNE_POINT], fingers * FINGER_UM
                gate = gate_ohm(self.inputs, width)
                found = self.tuned_tank(fingers, role, target)
                node = whole_node_hz(ring_point, width, found, self.inputs.layout, role, gate)
                if target > 0 and node > TUNE_HZ:
                    found = self.tank(fingers, role, target - 1)
                elif node < NODE_LEAST_HZ and target + 1 < len(TANK_TARGETS_HZ):
                    above = self.tuned_tank(fingers, role, target + 1)
                    if whole_node_hz(ring_point, width, above, self.inputs.layout, role, gate) <= TUNE_HZ:
                        found = self.tank(fingers, role, target + 1)
                self.tanks[key] = found
            else:
                self.tanks[key] = choose_tank(self.point, fingers * FINGER_UM, self.inputs.layout, self.candidates)
        return self.tanks[key]

    def tuned_tank(self, fingers, role, target):
        """The tank at a target of the grid, kept from the start where it can be, before the node's bounds."""
        width = fingers * FINGER_UM
        return (self.kept_tank(fingers, role, target)
                or choose_drawn_tank(self.inputs.rings[TUNE_POINT], width, self.inputs.layout, self.candidates, role,
                                     TANK_TARGETS_HZ[target], gate_ohm(self.inputs, width)))

    def kept_tank(self, fingers, role, target):
        """On the drawn terms, a shunt that keeps its fingers and target keeps its coil, and its cap while it
        resonates within SETTLE_TUNE of the target; otherwise its cap is tuned again on the same coil. None where
        the coil cannot be kept."""
        if self.start is None or self.start.fingers.get(role) != fingers or self.start_targets[role] != target:
            return None
        layout, ring_point = self.inputs.layout, self.inputs.rings[TUNE_POINT]
        tank, width, wanted = self.start.tanks[role], fingers * FINGER_UM, TANK_TARGETS_HZ[target]
        gate = gate_ohm(self.inputs, width)
        if abs(drawn_tank_hz(ring_point, width, tank, layout, role, gate) / wanted - 1) <= SETTLE_TUNE:
            return tank
        capacitance = drawn_tuning_f(ring_point, width, tank.spiral, layout, role, wanted, gate)
        if capacitance < TUNE_LEAST_F or inductor.cmim_side_um(capacitance) > CAP_MOST_UM:
            return None
        return Tank(tank.spiral, inductor.cmim_side_um(capacitance))

    @property
    def start_targets(self):
        if self._start_targets is None:
            self._start_targets = {role: target_index(tank_resonance_hz(self.start, self.inputs, role)) for role in SHUNTS}
        return self._start_targets

    def design(self, state):
        fingers = dict(zip(ROLES, state[:len(ROLES)]))
        targets = dict(zip(SHUNTS, state[len(ROLES) + 1 + len(TUNED_LINES):]))
        tanks = {role: self.tank(fingers[role], role, targets[role]) for role in SHUNTS}
        lines = {name: state[len(ROLES) + 1 + index] * LINE_STEP_UM for index, name in enumerate(TUNED_LINES)}
        return Design(fingers, tanks, self.links[state[len(ROLES)]], lines)

    def evaluate(self, state):
        if self.evaluations >= EVALUATIONS:
            raise SwitchError(f"the search used its {EVALUATIONS} evaluations")
        self.evaluations += 1
        design = self.design(state)
        rows = table(design, self.inputs)
        return score(rows), rows

    def first_guess(self):
        """Closed-form starting sizes."""
        slow = max(self.inputs.points.values(), key=lambda point: point.ron.slope)
        guess = {}
        # Series devices: a third of each insertion loss limit goes to Ron at the slowest point
        limits = {row.figure: row.most for row in self.inputs.rows if row.most is not None}
        for role, figure in (("tx_series", "il_tx_db"), ("rx_series", "il_rx_db")):
            resistance = 2 * twoport.Z0 * (10 ** (limits[figure] / 3 / 20) - 1)
            guess[role] = slow.ron.slope / resistance
        # Transmit shunt from the derived row: the off series device's reactance at the top of the band
        # against the on shunt, |S21| about 2 Rsh / X, for 23 dB plus the on loss and the margin
        rejection = DERIVED["off_tx_db"][1] + limits["il_tx_db"] + MARGIN_DB
        coupling = self.inputs.layout.coupling_f_um * guess["tx_series"]
        reactance = 1 / (2 * np.pi * FREQUENCIES_HZ[-1] * (slow.coff.at(guess["tx_series"]) * 1e-15 + coupling))
        guess["tx_shunt"] = slow.ron.slope / (reactance / 2 * 10 ** (-rejection / 20))
        # Receive shunts near 7 ohm at the typical point
        guess["rx_shunt1"] = self.point.ron.slope / 7.0
        guess["rx_shunt2"] = self.point.ron.slope / 7.0
        state = [int(np.clip(round(guess[role] / FINGER_UM), *FINGERS)) for role in ROLES]
        # Link reactance about four receive shunts
        target = 4 * 7.0 / (2 * np.pi * TUNE_HZ)
        state.append(int(np.argmin([abs(inductor.inductance_h(spiral) - target) for spiral in self.links])))
        return (state + [round(LINE_FIRST_UM[name] / LINE_STEP_UM) for name in TUNED_LINES]
                + [target_index(TUNE_HZ)] * len(SHUNTS))

    def bounds(self, index):
        if index < len(ROLES):
            return FINGERS
        if index == len(ROLES):
            return (0, len(self.links) - 1)
        if index > len(ROLES) + len(TUNED_LINES):
            # Tank targets are the drawn network's; planned tanks are tuned to TUNE_HZ
            if self.drawn():
                return (0, len(TANK_TARGETS_HZ) - 1)
            return (target_index(TUNE_HZ), target_index(TUNE_HZ))
        if self.drawn():
            # The drawn lines are the floorplan's, so their planned lengths stay where they start
            fixed = self.state_of(self.start)[index] if self.start is not None else round(LINE_FIRST_UM[TUNED_LINES[index - len(ROLES) - 1]] / LINE_STEP_UM)
            return (fixed, fixed)
        return tuple(round(length / LINE_STEP_UM) for length in LINE_RANGE_UM)

    def moves(self, state, step):
        """Single moves, then pairs of moves once the steps are down to one."""
        count = len(state)
        singles = [((index, direction),) for index in range(count) for direction in (1, -1)]
        if step > 1:
            return singles
        pairs = [((ROLES.index(first), one), (ROLES.index(second), two)) for first, second in PAIRS
                 for one in (1, -1) for two in (1, -1)]
        return singles + pairs

    def state_of(self, design):
        """The search state of a design: its finger counts, its link coil and its line lengths."""
        if design.link not in self.links:
            raise SwitchError(f"the link coil {design.link} is none of the search's one-turn coils")
        targets = ([self.start_targets[role] for role in SHUNTS] if self.drawn() and design is self.start
                   else [target_index(TUNE_HZ)] * len(SHUNTS))
        return ([design.fingers[role] for role in ROLES] + [self.links.index(design.link)]
                + [round(design.lines[name] / LINE_STEP_UM) for name in TUNED_LINES] + targets)

    def run(self):
        state = self.first_guess() if self.start is None else self.state_of(self.start)
        current, rows = self.evaluate(state)
        self.trace.append((list(state), current))
        for step in STEPS:
            moved = True
            while moved:
                moved = False
                for move in self.moves(state, step):
                    trial = list(state)
                    for index, direction in move:
                        low, high = self.bounds(index)
                        trial[index] = int(np.clip(trial[index] + direction * step, low, high))
                    if trial == state:
                        continue
                    if self.evaluations >= EVALUATIONS:
                        return state, current, rows
                    value, trial_rows = self.evaluate(trial)
                    if better(value, current):
                        state, current, rows, moved = trial, value, trial_rows, True
                        self.trace.append((list(state), current))
                        break
        self.stopped = True
        return state, current, rows


# ----------------------------------------------------------------------------
# Gate and body resistors
# ----------------------------------------------------------------------------

def _round_down(value, step=RESISTOR_STEP):
    return math.floor(value / step) * step


def resistors(inputs, width_um):
    """Gate and body resistors of one device, each with the bounds that set it."""
    omega = 2 * np.pi * TUNE_HZ
    result = {}
    for name, on_part, off_part in (
        ("gate", lambda point: point.cgate_on.at(width_um), lambda point: point.cgate_off.at(width_um)),
        ("body", lambda point: point.cterm_on_d.at(width_um) + point.cterm_on_s.at(width_um),
                 lambda point: point.cterm_off_d.at(width_um) + point.cterm_off_s.at(width_um)),
    ):
        slowest = max(inputs.points, key=lambda key: on_part(inputs.points[key]))
        largest = on_part(inputs.points[slowest]) * 1e-15
        weakest = min(inputs.points, key=lambda key: off_part(inputs.points[key]))
        smallest = off_part(inputs.points[weakest]) * 1e-15
        switching = GATE_TAU_S / largest
        follow = FOLLOW_RATIO / (omega * smallest)
        ohms = _round_down(min(switching, RESISTOR_MOST))
        if ohms < follow:
            raise SwitchError(f"the {name} resistor of a {width_um:g} um device cannot be at least {follow:.0f} ohm "
                              f"and at most {switching:.0f} ohm")
        bound = "switching" if switching < RESISTOR_MOST else "fit"
        result[name] = {
            "ohms":          ohms,
            "switching_ohm": switching,
            "follow_ohm":    follow,
            "bound":         bound,
            "tau_ns":        ohms * largest * 1e9,
            "tau_point":     _where(slowest),
            "follow_point":  _where(weakest),
        }
    return result


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def _where(key, frequency_hz=None):
    text = f"{key[0]} {key[1]:g} C"
    return text if frequency_hz is None else f"{text} {frequency_hz / 1e9:g} GHz"


def bound_rows(design, inputs, rows):
    """For each size, the row whose margin falls most when the size is moved one step the worse way."""
    found = {}
    for role in ROLES:
        worst = None
        for direction in (-1, 1):
            fingers = dict(design.fingers)
            fingers[role] = max(1, fingers[role] + direction)
            moved = table(replace(design, fingers=fingers), inputs)
            for name, entry in moved.items():
                drop = rows[name].margin - entry.margin
                if worst is None or drop > worst[0]:
                    worst = (drop, name, entry)
        found[role] = worst
    return found


def size(inputs, start=None):
    search = Search(inputs, start)
    state, value, rows = search.run()
    design = search.design(state)
    return design, rows, search


def fault_margins(design, inputs):
    """Worst-point figures of the design with the planted faults of the specification."""
    isolation = next(row for row in inputs.rows if row.figure == "iso_tx_rx_db")
    loss = next(row for row in inputs.rows if row.figure == "il_tx_db")
    result = {}
    for name, fault, row in (("rx_shunt_half", "rx_shunt_half", isolation),
                             ("rx_shunt1_ground_open", "rx_shunt1_open", isolation),
                             ("tx_series_cut", "tx_series_cut", loss)):
        found = table(design, inputs, faults=(fault,))[row.name]
        result[name] = found
    return result


def record(design, rows, search, inputs, generator):
    """The sizing.toml table."""
    layout = inputs.layout
    bounds = bound_rows(design, inputs, rows)
    table_ = {"frequency_hz": TUNE_HZ, "z0_ohm": twoport.Z0, "finger_um": FINGER_UM,
              "search_evaluations": search.evaluations, "search_stopped": search.stopped, "bound_evaluations": 2 * len(ROLES), "fault_evaluations": 3,
              "layout": "planned" if layout.drawn is None else "drawn", "device": [], "resonator": [], "link": {}, "line": [], "row": [], "fault": []}
    for role in ROLES:
        width = design.width_um(role)
        chosen = resistors(inputs, width)
        drop, name, entry = bounds[role]
        table_["device"].append({
            "role":           role,
            "cell":           f"switch_fet_{role}",
            "instance":       INSTANCES[role],
            "width_um":       width,
            "fingers":        design.fingers[role],
            "finger_um":      FINGER_UM,
            "gate_res_ohm":   chosen["gate"]["ohms"],
            "gate_l_um":      sizes.rhigh_length_um(chosen["gate"]["ohms"]),
            "body_res_ohm":   chosen["body"]["ohms"],
            "body_l_um":      sizes.rhigh_length_um(chosen["body"]["ohms"]),
            "bound_row":      name,
            "bound_point":    _where(entry.point, entry.frequency_hz),
            "bound_drop_db":  drop,
            "gate_bound":     chosen["gate"]["bound"],
            "gate_tau_ns":    chosen["gate"]["tau_ns"],
            "gate_tau_point": chosen["gate"]["tau_point"],
            "gate_follow_ohm": chosen["gate"]["follow_ohm"],
            "gate_follow_point": chosen["gate"]["follow_point"],
            "body_bound":     chosen["body"]["bound"],
            "body_tau_ns":    chosen["body"]["tau_ns"],
            "body_follow_ohm": chosen["body"]["follow_ohm"],
        })
    for role in SHUNTS:
        tank = design.tanks[role]
        inductance, resistance, substrate = coil(tank.spiral)
        entry = {
            "role":          role,
            "cell":          f"resonator_{role}",
            "instance":      RESONATOR_INSTANCES[role],
            "device":        f"switch_fet_{role}",
            "w_um":          tank.spiral.w_um,
            "s_um":          tank.spiral.s_um,
            "d_um":          tank.spiral.d_um,
            "nr_r":          tank.spiral.turns,
            "cap_um":        tank.cap_um,
            "cap_w_um":      tank.cap_um,
            "cap_l_um":      tank.cap_um,
            "inductance_ph": inductance * 1e12,
            "series_ohm":    resistance,
            "substrate_ff":  substrate * 1e15,
            "cap_ff":        cap_f(tank.cap_um) * 1e15,
            "schematic_ghz": tuned_hz(search.point, design.width_um(role), tank, NO_LAYOUT) / 1e9,
        }
        if layout.drawn is None:
            entry["bound"] = f"the largest coil with {TUNE_LEAST_F * 1e15:g} fF or more of Ctune"
            entry["tuned_ghz"] = tuned_hz(search.point, design.width_um(role), tank, layout) / 1e9
        else:
            tank_hz = tank_resonance_hz(design, inputs, role)
            entry["bound"] = (f"the largest coil with {TUNE_LEAST_F * 1e15:g} fF or more of Ctune at the search's "
                              f"target for the device with its tank and own wiring, at least {TANK_LEAST_HZ / 1e9:g} GHz, "
                              f"and the whole node kept from {NODE_LEAST_HZ / 1e9:g} to {TUNE_HZ / 1e9:g} GHz where the grid allows")
            entry["target_ghz"] = TANK_TARGETS_HZ[target_index(tank_hz)] / 1e9
            entry["tuned_ghz"] = tank_hz / 1e9
            for key in NODE_POINTS:
                entry[f"node_{key[0]}_{key[1]:g}_ghz"] = node_resonance_hz(design, inputs, role, key) / 1e9
        table_["resonator"].append(entry)
    inductance, resistance, substrate = coil(design.link)
    table_["link"] = {"instance": "XL1", "w_um": design.link.w_um, "s_um": design.link.s_um, "d_um": design.link.d_um,
                      "nr_r": design.link.turns, "inductance_ph": inductance * 1e12, "series_ohm": resistance,
                      "bound": "search"}
    if layout.drawn is None:
        for name in TUNED_LINES:
            table_["line"].append({"name": name, "metal": LINE_METAL, "length_um": design.lines[name],
                                   "width_um": LINE_WIDTH_UM, "inductance_ph": design.line_h(name) * 1e12,
                                   "capacitance_ff": line_capacitance_f(design.lines[name]) * 1e15, "bound": "search"})
        for name, (metal, length, width) in FIXED_LINES.items():
            henry = layout.ground_h if name == "ground" else layout.link_h
            table_["line"].append({"name": name, "metal": metal, "length_um": length, "width_um": width,
                                   "inductance_ph": henry * 1e12, "bound": "planned"})
        table_["assumption"] = {
            "wiring_ohm_um":      layout.wiring_ohm_um,
            "wiring_ff_um":       layout.wiring_f_um * 1e15,
            "coupling_ff_um":     layout.coupling_f_um * 1e15,
            "resonator_wiring_ff": layout.resonator_wiring_f * 1e15,
            "lead_branch_ph":     layout.branch_h * 1e12,
            "lead_tank_ph":       layout.tank_h * 1e12,
            "bleed_ohm":          design.bleed_ohm,
        }
    else:
        # The planned lengths are carried for the search state only; the network used the drawn lines
        for name in TUNED_LINES:
            table_["line"].append({"name": name, "metal": LINE_METAL, "length_um": design.lines[name],
                                   "width_um": LINE_WIDTH_UM, "inductance_ph": layout.drawn.h(name) * 1e12,
                                   "capacitance_ff": layout.drawn.line_f[name] * 1e15,
                                   "bound": "drawn: the inductance of parasitics.toml, the capacitance by the inductor "
                                            "model's area and edge values on its drawn length and width; the planned "
                                            "length is carried, not used"})
        for name in LINE_NETS:
            if name not in TUNED_LINES:
                table_["line"].append({"name": name, "metal": LINE_METAL, "inductance_ph": layout.drawn.h(name) * 1e12,
                                       "capacitance_ff": layout.drawn.line_f[name] * 1e15,
                                       "bound": "drawn: the inductance of parasitics.toml, the capacitance by the "
                                                "inductor model's area and edge values"})
        table_["assumption"] = {
            "wiring_ff_um":       layout.drawn.wiring_f_um * 1e15,
            "bleed_ohm":          design.bleed_ohm,
            "drawn_terms":        "parasitics.toml; wiring_ff_um, the extracted 60 um cell's drain over the five-port "
                                  "fit's, moves a net's capacitance with a device's width",
        }
    for worst in rows.values():
        limit = worst.row.least if worst.row.least is not None else worst.row.most
        table_["row"].append({"name": worst.row.name, "figure": worst.row.figure,
                              "limit_db": limit, "sense": "min" if worst.row.least is not None else "max",
                              "worst_db": worst.value, "point": _where(worst.point, worst.frequency_hz),
                              "margin_db": worst.margin})
    for name, worst in fault_margins(design, inputs).items():
        table_["fault"].append({"name": name, "row": worst.row.name, "worst_db": worst.value,
                                "point": _where(worst.point, worst.frequency_hz), "margin_db": worst.margin})
    first = f"# sizing.toml    generated by {generator}; do not edit"
    return table_, first


def tuned_hz(point, width_um, tank, layout):
    """Where the susceptance of the off stage at the tuning point rises through zero, on planned terms."""
    return zero_crossing(lambda frequency: node_admittance(point, width_um, tank, layout, 2 * np.pi * frequency).imag,
                         what=f"a {width_um:g} um stage")


# ----------------------------------------------------------------------------
# sizing.toml
# ----------------------------------------------------------------------------

def read(path):
    """The Design of a sizing.toml."""
    table_ = tomlfile.read(path, SwitchError)

    def tables(key):
        found = table_.get(key, [])
        return [entry for entry in found if isinstance(entry, dict)] if isinstance(found, list) else []

    devices = {entry.get("role"): entry for entry in tables("device")}
    resonators = {entry.get("role"): entry for entry in tables("resonator")}
    if set(devices) != set(ROLES) or set(resonators) != set(SHUNTS):
        raise SwitchError(f"{path}: needs a device of each role {', '.join(ROLES)} and a resonator of each shunt")
    fingers = {}
    for role, entry in devices.items():
        count = entry.get("fingers")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise SwitchError(f"{path}: {role} fingers must be a whole number, not {count!r}")
        if abs(_number(entry, "width_um", path) - count * FINGER_UM) > 1e-9:
            raise SwitchError(f"{path}: {role} width_um is not its fingers of {FINGER_UM:g} um")
        fingers[role] = count
    tanks = {role: Tank(_spiral(entry, path), _number(entry, "cap_um", path)) for role, entry in resonators.items()}
    spiral = _spiral(table_.get("link"), path)
    lines = {entry.get("name"): entry for entry in tables("line")}
    if not set(TUNED_LINES) <= set(lines):
        raise SwitchError(f"{path}: needs a line of each name {', '.join(TUNED_LINES)}")
    lengths = {name: _number(lines[name], "length_um", path) for name in TUNED_LINES}
    bleed = _number(table_.get("assumption"), "bleed_ohm", path)
    return Design(fingers, tanks, spiral, lengths, bleed)


def _spiral(entry, path):
    if not isinstance(entry, dict):
        raise SwitchError(f"{path}: an inductor has no table")
    try:
        return tuning._spiral(entry, path)
    except tuning.TuningError as error:
        raise SwitchError(str(error)) from None


def write(path, table_, first):
    tomlfile.write(path, table_, first)


def summary(table_):
    """Short text of the sizes and rows of a sizing table."""
    lines = [f"{'device':<12} {'um':>6} {'fingers':>7} {'RG ohm':>8} {'RB ohm':>8}  bound by"]
    for entry in table_["device"]:
        lines.append(f"{entry['role']:<12} {entry['width_um']:>6g} {entry['fingers']:>7} {entry['gate_res_ohm']:>8g} "
                     f"{entry['body_res_ohm']:>8g}  {entry['bound_row']} at {entry['bound_point']}")
    for entry in table_["resonator"]:
        where = "with its own wiring" if "target_ghz" in entry else "planned"
        lines.append(f"{entry['cell']:<22} d {entry['d_um']:g} um nr_r {entry['nr_r']} {entry['inductance_ph']:.1f} pH, "
                     f"cap {entry['cap_um']:g} um ({entry['cap_ff']:.2f} fF), {entry['tuned_ghz']:.2f} GHz {where}, "
                     f"{entry['schematic_ghz']:.2f} GHz on the schematic")
    link = table_["link"]
    lines.append(f"link coil d {link['d_um']:g} um nr_r {link['nr_r']} {link['inductance_ph']:.1f} pH")
    lines.append(f"{'row':<20} {'worst':>8} {'margin':>7}  at")
    for entry in table_["row"]:
        lines.append(f"{entry['name']:<20} {entry['worst_db']:>8.3f} {entry['margin_db']:>7.3f}  {entry['point']}")
    for entry in table_["fault"]:
        lines.append(f"fault {entry['name']:<22} {entry['row']} {entry['worst_db']:.3f} dB, margin {entry['margin_db']:.3f} at {entry['point']}")
    return "\n".join(lines)
