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
SETTLE_TUNE    = 0.002          # a resonance within this of TUNE_HZ keeps its cap in a resize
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
    device_ohm: dict      # {role: drain plus source wiring resistance}
    coupling_f: dict      # {role: drain to source wiring capacitance}
    node_f: dict          # {RF net: wiring capacitance, less that of its RF lines}
    line_h: dict          # {lines file entry: inductance}
    line_f: dict          # {RF line: its capacitance to the substrate, half at each end}
    coil_ohm: dict        # {shunt role: wiring resistance in series with its coil}
    width_um: dict        # {role: drawn width}; a device sized to another width scales its own terms
    wiring_f_um: float    # terminal wiring of the device cell per um of width

    def ohm(self, role, width_um):
        """The drawn bus resistance of a device, scaled from its drawn width as 1/width."""
        return self.device_ohm[role] * self.width_um[role] / width_um

    def coupling(self, role, width_um):
        return self.coupling_f[role] * width_um / self.width_um[role]

    def node(self, net, widths):
        """The drawn wiring capacitance of an RF net, with each device's terminal wiring moved to its width."""
        found = self.node_f[net]
        for role, width in widths.items():
            found += self.wiring_f_um * (width - self.width_um[role]) * DEVICE_NETS[role].count(net)
        return max(found, 0.0)

    def h(self, name):
        if name not in self.line_h:
            raise SwitchError(f"the parasitics hold no line, lead or ground named {name}")
        return self.line_h[name]

    def tank_h(self, role):
        """Leads in series with the whole resonator: the P lead, the port leads and the N strap."""
        return self.h(f"p_lead_{role}") + self.h(f"ports_{role}") + self.h(f"n_strap_{role}")

    def branch_h(self, role):
        """Leads in the inductor's branch only: the cap lead pair, and the coil's own where it has one."""
        return self.h(f"cap_{role}") + self.line_h.get(f"coil_{role}", 0.0)


NO_LAYOUT = Layout()

# The RF net at each shunt's node, and the RF net of each drawn line
NODE_NETS = {"tx_shunt": "TX", "rx_shunt1": "rx_mid", "rx_shunt2": "RX"}
DEVICE_NETS = {"tx_series": ("ANT", "TX"), "tx_shunt": ("TX",), "rx_series": ("ANT", "rx_mid"),
               "rx_shunt1": ("rx_mid",), "rx_shunt2": ("RX",)}
LINE_NETS = {"ant": "ANT", "tx": "TX", "tx_port": "TX", "rx": "rx_mid", "link_la": "rx_mid", "link_lb": "RX", "rx_port": "RX"}


@dataclass(frozen=True)
class Inputs:
    points: dict          # {(corner, temp): FitPoint}
    caps: dict            # {(corner, temp): cap_cmim area factor}
    rows: tuple
    layout: Layout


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
    line_f = {name: line_capacitance_f(lines[name]["length_um"], lines[name]["width_um"]) for name in LINE_NETS}
    node_f = {}
    for entry in table["net"]:
        net = entry["net"]
        node_f[net] = max(entry["wiring_ff"] * 1e-15 - sum(line_f[name] for name, owner in LINE_NETS.items() if owner == net), 0.0)
    return Drawn({role: (devices[role]["drain_ohm"] + devices[role]["source_ohm"]) for role in ROLES},
                 {role: devices[role]["coupling_ff"] * 1e-15 for role in ROLES},
                 node_f, {name: entry["inductance_ph"] * 1e-12 for name, entry in lines.items()}, line_f,
                 {entry["role"]: entry["coil_ohm"] for entry in table["resonator"]},
                 {role: devices[role]["fingers"] * FINGER_UM for role in ROLES}, wiring_f_um)


def read_inputs(limits, fit_path, extraction, resonance, drawn=None):
    corners, temperatures = ngspice.read_limits(limits)
    try:
        fitted = fit.read(fit_path)
    except fit.FitError as error:
        raise SwitchError(str(error)) from None
    points, caps = {}, {}
    for corner in corners:
        for temp in temperatures:
            point = fitted.get((corner.name, float(temp)))
            if point is None:
                raise SwitchError(f"{fit_path}: holds no fitted point {corner.name} {temp:g} C")
            points[corner.name, float(temp)] = point
            caps[corner.name, float(temp)] = CAP_CORNER[corner.cap]
    layout = planned_layout(extraction, resonance)
    if drawn is not None:
        layout = replace(layout, drawn=read_drawn(drawn, layout.wiring_f_um))
    return Inputs(points, caps, read_rows(limits), layout)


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

def device(point, width_um, on, layout, omega, role=None):
    """The fitted device with its bus resistance, terminal wiring and drain to source coupling.

    With drawn terms the resistance and coupling are the role's own, and the
    terminal wiring is in the wiring capacitance of the RF nets."""
    pi = point.device(width_um, on, omega / (2 * np.pi))
    if layout.drawn is not None and role is not None:
        z = pi.z + layout.drawn.ohm(role, width_um)
        if layout.drawn.coupling_f[role]:
            z = 1 / (1 / z + 1j * omega * layout.drawn.coupling(role, width_um))
        return Pi(z, pi.ya, pi.yb)
    z = pi.z + layout.wiring_ohm_um / width_um
    if layout.coupling_f_um:
        z = 1 / (1 / z + 1j * omega * layout.coupling_f_um * width_um)
    wiring = 1j * omega * layout.wiring_f_um * width_um
    return Pi(z, pi.ya + wiring, pi.yb + wiring)


def _leads(layout, role):
    """(branch, tank, ground) inductance of one shunt stage."""
    if layout.drawn is not None and role is not None:
        return layout.drawn.branch_h(role), layout.drawn.tank_h(role), layout.drawn.h(f"ground_{role}")
    return layout.branch_h, layout.tank_h, layout.ground_h


def tank_admittance(spiral, capacitance, layout, omega, role=None):
    """The resonator between P and N with its leads, substrate capacitance left out."""
    branch_h, tank_h, _ = _leads(layout, role)
    inductance, resistance, _ = coil(spiral)
    if layout.drawn is not None and role is not None:
        resistance += layout.drawn.coil_ohm[role]
    branch = resistance + 1j * omega * (inductance + branch_h)
    inner = 1 / branch + 1j * omega * capacitance
    return 1 / (1j * omega * tank_h + 1 / inner) if tank_h else inner


def node_wiring_f(layout, role, widths):
    """Wiring capacitance at a shunt's node: the resonator's planned wiring, or the whole drawn RF net."""
    if layout.drawn is not None and role is not None:
        return layout.drawn.node(NODE_NETS[role], widths)
    return layout.resonator_wiring_f


def stage(point, width_um, on, tank, factor, layout, omega, grounded=True, role=None, widths=None):
    """A shunt device with its resonator across it, from its RF node to ground."""
    pi = device(point, width_um, on, layout, omega, role)
    substrate = 1j * omega * coil(tank.spiral)[2]
    z = 1 / (1 / pi.z + tank_admittance(tank.spiral, cap_f(tank.cap_um, factor), layout, omega, role))
    ya = pi.ya + substrate + 1j * omega * node_wiring_f(layout, role, widths or {role: width_um})
    yb = pi.yb + substrate
    if not grounded:
        return Shunt(ya + 1 / (z + 1 / yb))
    parts = [Pi(z, ya, yb)]
    ground_h = _leads(layout, role)[2]
    if ground_h:
        parts.append(Series(1j * omega * ground_h))
    return ShuntPath(tuple(parts))


def link(spiral, layout, omega):
    inductance, resistance, substrate = coil(spiral)
    parts = [Pi(resistance + 1j * omega * inductance, 1j * omega * substrate, 1j * omega * substrate)]
    if layout.drawn is not None:
        return [*drawn_line(layout, "link_la", omega), *parts, *drawn_line(layout, "link_lb", omega)]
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
    if layout.drawn is not None:
        return drawn_line(layout, name, omega)
    end = 1j * omega * line_capacitance_f(design.lines[name]) / 2
    return [Pi(1j * omega * design.line_h(name), end, end)]


def drawn_line(layout, name, omega):
    end = 1j * omega * layout.drawn.line_f[name] / 2
    return [Pi(1j * omega * layout.drawn.h(name), end, end)]


def stub(layout, name, omega):
    """The drawn line from a shunt's node to its port, none in the planned layout."""
    if layout.drawn is None:
        return []
    return drawn_line(layout, name, omega)


def network(design, point, factor, layout, transmit, frequencies=FREQUENCIES_HZ, faults=()):
    """The switch in one mode. faults: rx_shunt_half, rx_shunt1_open, tx_series_cut."""
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    width = {role: design.width_um(role) for role in ROLES}
    if "rx_shunt_half" in faults:
        width["rx_shunt1"] /= 2
        width["rx_shunt2"] /= 2
    if "tx_series_cut" in faults:
        width["tx_series"] /= 3
    bleed = Shunt(np.full_like(omega, 1 / design.bleed_ohm, dtype=complex))

    def shunt(role, on, grounded=True):
        return stage(point, width[role], on, design.tanks[role], factor, layout, omega, grounded, role, width)

    tx = [device(point, width["tx_series"], transmit, layout, omega, "tx_series"), *line(design, layout, "tx", omega),
          shunt("tx_shunt", not transmit), *stub(layout, "tx_port", omega), bleed]
    rx = [device(point, width["rx_series"], not transmit, layout, omega, "rx_series"), *line(design, layout, "rx", omega),
          shunt("rx_shunt1", transmit, "rx_shunt1_open" not in faults), *link(design.link, layout, omega),
          shunt("rx_shunt2", transmit), *stub(layout, "rx_port", omega), bleed]
    ant = (Shunt(1j * omega * layout.drawn.node("ANT", width)),) if layout.drawn is not None else ()
    return Switch(tx=tuple(tx), rx=tuple(rx), ant=ant, feed=(bleed, *line(design, layout, "ant", omega)))


def point_figures(design, inputs, key, layout=None, frequencies=FREQUENCIES_HZ, faults=(), method=twoport.cascade_s):
    layout = inputs.layout if layout is None else layout
    point, factor = inputs.points[key], inputs.caps[key]
    return twoport.figures(network(design, point, factor, layout, True, frequencies, faults),
                           network(design, point, factor, layout, False, frequencies, faults), method=method)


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


def node_admittance(point, width_um, tank, layout, omega, cap_farad=None, role=None):
    """Admittance into the off shunt stage with its source grounded, at the tuning point."""
    pi = device(point, width_um, False, layout, omega, role)
    capacitance = cap_f(tank.cap_um) if cap_farad is None else cap_farad
    across = tank_admittance(tank.spiral, capacitance, layout, omega, role)
    return pi.ya + 1 / pi.z + across + 1j * omega * (coil(tank.spiral)[2] + node_wiring_f(layout, role, {role: width_um}))


def tuning_f(point, width_um, spiral, layout, omega=2 * np.pi * TUNE_HZ, role=None):
    """Ctune that zeroes the susceptance of the off stage at TUNE_HZ; Newton steps from the closed form."""
    tank = Tank(spiral, inductor.CMIM_MIN_UM)
    capacitance = 0.0
    for _ in range(6):
        value = node_admittance(point, width_um, tank, layout, omega, capacitance, role).imag
        slope = (node_admittance(point, width_um, tank, layout, omega, capacitance + 1e-16, role).imag - value) / 1e-16
        capacitance -= value / slope
    return float(capacitance)


def choose_tank(point, width_um, layout, candidates, role=None):
    """The largest coil whose Ctune stays drawable with room on both sides, and that Ctune."""
    chosen = None
    for spiral in candidates:
        capacitance = tuning_f(point, width_um, spiral, layout, role=role)
        if capacitance < TUNE_LEAST_F:
            break
        side = inductor.cmim_side_um(capacitance)
        if side <= CAP_MOST_UM:
            chosen = Tank(spiral, side)
    if chosen is None:
        raise SwitchError(f"no inductor2 of {COIL_W_UM:g} um track tunes a {width_um:g} um shunt device at "
                          f"{TUNE_HZ / 1e9:g} GHz with a cap_cmim of {TUNE_LEAST_F * 1e15:g} fF or more")
    return chosen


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

    def tank(self, fingers, role):
        # The planned terms are the same at every shunt; the drawn ones are each node's own
        key = (fingers, role if self.inputs.layout.drawn is not None else None)
        if key not in self.tanks:
            self.tanks[key] = (self.kept_tank(fingers, role)
                               or choose_tank(self.point, fingers * FINGER_UM, self.inputs.layout, self.candidates, key[1]))
        return self.tanks[key]

    def kept_tank(self, fingers, role):
        """On the drawn terms, a shunt that keeps its fingers keeps its coil, and its cap while it tunes within
        SETTLE_TUNE; otherwise its cap is tuned again on the same coil. None where the coil cannot be kept."""
        layout = self.inputs.layout
        if layout.drawn is None or self.start is None or self.start.fingers.get(role) != fingers:
            return None
        tank, width = self.start.tanks[role], fingers * FINGER_UM
        if abs(tuned_hz(self.point, width, tank, layout, role) / TUNE_HZ - 1) <= SETTLE_TUNE:
            return tank
        capacitance = tuning_f(self.point, width, tank.spiral, layout, role=role)
        if capacitance < TUNE_LEAST_F or inductor.cmim_side_um(capacitance) > CAP_MOST_UM:
            return None
        return Tank(tank.spiral, inductor.cmim_side_um(capacitance))

    def design(self, state):
        fingers = dict(zip(ROLES, state[:len(ROLES)]))
        tanks = {role: self.tank(fingers[role], role) for role in SHUNTS}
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
        return state + [round(LINE_FIRST_UM[name] / LINE_STEP_UM) for name in TUNED_LINES]

    def bounds(self, index):
        if index < len(ROLES):
            return FINGERS
        if index == len(ROLES):
            return (0, len(self.links) - 1)
        if self.inputs.layout.drawn is not None:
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
        return ([design.fingers[role] for role in ROLES] + [self.links.index(design.link)]
                + [round(design.lines[name] / LINE_STEP_UM) for name in TUNED_LINES])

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
              "search_evaluations": search.evaluations, "bound_evaluations": 2 * len(ROLES), "fault_evaluations": 3,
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
        table_["resonator"].append({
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
            "bound":         f"the largest coil with {TUNE_LEAST_F * 1e15:g} fF or more of Ctune",
            "tuned_ghz":     tuned_hz(search.point, design.width_um(role), tank, layout, role) / 1e9,
            "schematic_ghz": tuned_hz(search.point, design.width_um(role), tank, NO_LAYOUT) / 1e9,
        })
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
                                   "bound": "drawn: the inductance and capacitance of parasitics.toml; the planned "
                                            "length is carried, not used"})
        for name in LINE_NETS:
            if name not in TUNED_LINES:
                table_["line"].append({"name": name, "metal": LINE_METAL, "inductance_ph": layout.drawn.h(name) * 1e12,
                                       "capacitance_ff": layout.drawn.line_f[name] * 1e15, "bound": "drawn"})
        table_["assumption"] = {
            "wiring_ff_um":       layout.wiring_f_um * 1e15,
            "bleed_ohm":          design.bleed_ohm,
            "drawn_terms":        "parasitics.toml; wiring_ff_um moves a net's capacitance with a device's width",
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


def tuned_hz(point, width_um, tank, layout, role=None):
    """Where the susceptance of the off stage at the tuning point rises through zero, near TUNE_HZ."""
    low, high = 20e9, 80e9
    def susceptance(frequency):
        return node_admittance(point, width_um, tank, layout, 2 * np.pi * frequency, role=role).imag
    if not susceptance(low) < 0 <= susceptance(high):
        raise SwitchError(f"a {width_um:g} um stage has no resonance from {low / 1e9:g} to {high / 1e9:g} GHz")
    for _ in range(80):
        middle = (low + high) / 2
        if susceptance(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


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
        lines.append(f"{entry['cell']:<22} d {entry['d_um']:g} um nr_r {entry['nr_r']} {entry['inductance_ph']:.1f} pH, "
                     f"cap {entry['cap_um']:g} um ({entry['cap_ff']:.2f} fF), {entry['tuned_ghz']:.2f} GHz planned, "
                     f"{entry['schematic_ghz']:.2f} GHz on the schematic")
    link = table_["link"]
    lines.append(f"link coil d {link['d_um']:g} um nr_r {link['nr_r']} {link['inductance_ph']:.1f} pH")
    lines.append(f"{'row':<20} {'worst':>8} {'margin':>7}  at")
    for entry in table_["row"]:
        lines.append(f"{entry['name']:<20} {entry['worst_db']:>8.3f} {entry['margin_db']:>7.3f}  {entry['point']}")
    for entry in table_["fault"]:
        lines.append(f"fault {entry['name']:<22} {entry['row']} {entry['worst_db']:.3f} dB, margin {entry['margin_db']:.3f} at {entry['point']}")
    return "\n".join(lines)
