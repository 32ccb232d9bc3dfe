# ============================================================================
# drawn_fit.py    five-port fit of the device at pre_layout=0
# ============================================================================

import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

import numpy as np

from bonpole import fit, ngspice, sizes, tomlfile, twoport
from bonpole.fit import Line

FREQUENCY_HZ  = fit.FREQUENCY_HZ
MODEL         = "sg13_lv_nmos"
LAYOUT_PARAM  = "pre_layout"
PORTS         = ("d", "s", "r", "b", "g")
PAIRS         = tuple(combinations(range(len(PORTS)), 2))
BRANCHES      = tuple(PORTS[first] + PORTS[second] for first, second in PAIRS) + tuple(f"{port}0" for port in PORTS)
INTERNAL_NETS = ("gate", "body")
STATES        = fit.STATES
CELLS_FOLDER  = "netlist"
RUN_FOLDER    = "ngspice"


class DrawnFitError(fit.FitError):
    pass


# ----------------------------------------------------------------------------
# Branches of the five-port
# ----------------------------------------------------------------------------
# Drain, source, ring (the isolbox VDD terminal), body and gate against the
# substrate. The body and gate ports sit on the device's own nets, inside the
# 10 kohm rhigh resistors. A reciprocal five-port is a complete graph of 15
# branches: ten between the ports and one from each port to the substrate.

def branches(y):
    """{branch: admittance} of a (..., 5, 5) Y matrix in port order d, s, r, b, g."""
    y = np.asarray(y, dtype=complex)
    found = {}
    for first, second in PAIRS:
        found[PORTS[first] + PORTS[second]] = -(y[..., first, second] + y[..., second, first]) / 2
    for port, name in enumerate(PORTS):
        found[f"{name}0"] = y[..., port, :].sum(axis=-1)
    return found


def matrix(found):
    """(..., 5, 5) Y matrix of the 15 branch admittances."""
    missing = [name for name in BRANCHES if name not in found]
    if missing:
        raise DrawnFitError(f"no branch {', '.join(missing)} for the five-port")
    size = len(PORTS)
    shape = np.broadcast(*(np.asarray(found[name]) for name in BRANCHES)).shape
    y = np.zeros(shape + (size, size), dtype=complex)
    for first, second in PAIRS:
        part = found[PORTS[first] + PORTS[second]]
        y[..., first, second] = y[..., second, first] = -part
        y[..., first, first] += part
        y[..., second, second] += part
    for port, name in enumerate(PORTS):
        y[..., port, port] += found[f"{name}0"]
    return y


def pick(y, indexes):
    return np.take(np.take(y, indexes, axis=-2), indexes, axis=-1)


def reduce(y, kept):
    """Y matrix at the kept node indexes, every other node eliminated (Kron reduction)."""
    y = np.asarray(y, dtype=complex)
    inner = [index for index in range(y.shape[-1]) if index not in kept]
    outer = pick(y, kept)
    if not inner:
        return outer
    across = np.take(np.take(y, kept, axis=-2), inner, axis=-1)
    back = np.take(np.take(y, inner, axis=-2), kept, axis=-1)
    return outer - across @ np.linalg.solve(pick(y, inner), back)


def port_indexes(ports):
    ports = tuple(ports)
    unknown = [port for port in ports if port not in PORTS]
    if unknown or not ports or len(set(ports)) != len(ports):
        raise DrawnFitError(f"ports {list(ports)} are not distinct ports of {list(PORTS)}")
    return [PORTS.index(port) for port in ports]


# ----------------------------------------------------------------------------
# Fitted lines
# ----------------------------------------------------------------------------
# The on-state ds branch is a resistance and reactance in ohm against 1/W in
# 1/um. Every other branch is a capacitance in fF and a conductance in uS
# against W in um.

def line_keys():
    keys = []
    for state in STATES:
        for name in BRANCHES:
            if state == "on" and name == "ds":
                keys += ["r_on_ds", "x_on_ds"]
            else:
                keys += [f"c_{state}_{name}", f"g_{state}_{name}"]
    return tuple(keys)


LINE_KEYS = line_keys()


@dataclass(frozen=True)
class RingPoint:
    corner: str
    temp: float
    vdd: float
    lines: dict = field(hash=False, repr=False)

    def __post_init__(self):
        missing = [key for key in LINE_KEYS if key not in self.lines]
        if missing:
            raise DrawnFitError(f"{self.corner} at {self.temp:g} C has no line {', '.join(missing)}")

    def branches(self, width_um, on, frequency_hz):
        """{branch: admittance over frequency_hz} of the device of width_um, in S."""
        omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency_hz, dtype=float))
        state = "on" if on else "off"
        found = {}
        for name in BRANCHES:
            if on and name == "ds":
                z = self.lines["r_on_ds"].at(1 / width_um) + 1j * self.lines["x_on_ds"].at(1 / width_um)
                found[name] = np.ones_like(omega) / z
                continue
            c = self.lines[f"c_{state}_{name}"].at(width_um) * 1e-15
            g = self.lines[f"g_{state}_{name}"].at(width_um) * 1e-6
            found[name] = g + 1j * omega * c
        return found

    def admittance(self, width_um, on, frequency_hz, ports=PORTS):
        """(len(f), n, n) Y matrix of the device of width_um at the ports listed, in their order.

        Every port left out is eliminated as a floating internal node with its branches, not grounded."""
        return reduce(matrix(self.branches(width_um, on, frequency_hz)), port_indexes(ports))

    def pi(self, width_um, on, frequency_hz):
        """twoport.Pi of the device of width_um, drain side first, ring at AC ground, body and gate internal."""
        grounded_ring = pick(matrix(self.branches(width_um, on, frequency_hz)), port_indexes(("d", "s", "b", "g")))
        y = reduce(grounded_ring, [0, 1])
        mutual = (y[..., 0, 1] + y[..., 1, 0]) / 2
        return twoport.Pi(-1 / mutual, y[..., 0, 0] + mutual, y[..., 1, 1] + mutual)


def fit_lines(corner, temp, cells, figures):
    check_bodies(figures, cells)
    omega = 2 * math.pi * FREQUENCY_HZ
    width = np.array([fet.width_um for fet in cells])
    parts = {}
    for state in STATES:
        found = branches(np.array([port_matrix(figures, fet, state) for fet in cells]))
        for name in BRANCHES:
            y = found[name]
            if state == "on" and name == "ds":
                z = 1 / y
                parts["r_on_ds"] = fit.line(1 / width, z.real)
                parts["x_on_ds"] = fit.line(1 / width, z.imag)
            else:
                parts[f"c_{state}_{name}"] = fit.line(width, y.imag / omega * 1e15)
                parts[f"g_{state}_{name}"] = fit.line(width, y.real * 1e6)
    return RingPoint(corner.name, temp, corner.vdd, {key: parts[key] for key in LINE_KEYS})


# ----------------------------------------------------------------------------
# Netlists at pre_layout=0
# ----------------------------------------------------------------------------
# The model takes the default pre_layout=1 as its estimate of the drawn
# wiring. The extraction holds that wiring itself and writes pre_layout=0, so
# the fit runs copies of the cells with the parameter set the same way. The
# copies also bring the internal gate and body nets out as two more ports of
# the subcircuit, after VSS.

def statements(lines):
    """(first, last) line indexes of each statement, continuation lines joined."""
    spans = []
    for index, text in enumerate(lines):
        if text.startswith("+") and spans:
            spans[-1][1] = index
        elif text.strip() and not text.lstrip().startswith("*"):
            spans.append([index, index])
    return spans


def nets(statement):
    """Lower-case words of a statement that can be nets, parameters and the leading + left out."""
    return {word.lower() for word in statement.split() if "=" not in word and word != "+"}


def expose_nets(lines, spans, source):
    joined = [" ".join(lines[first:last + 1]) for first, last in spans]
    heads = [index for index, statement in enumerate(joined) if statement.split()[0].lower() == ".subckt"]
    if len(heads) != 1:
        raise DrawnFitError(f"{source}: holds {len(heads)} subcircuits, not one")
    head = heads[0]
    words = joined[head].split()
    name, ports = words[1], nets(" ".join(words[2:]))
    inside = set()
    for statement in joined[head + 1:]:
        if statement.split()[0].lower() == ".ends":
            break
        inside |= nets(statement)

    for net in INTERNAL_NETS:
        if net in ports:
            raise DrawnFitError(f"{source}: {name} has {net} as a port already")
        if net not in inside:
            raise DrawnFitError(f"{source}: {name} has no internal net {net}")
    last = spans[head][1]
    lines[last] = lines[last].rstrip() + " " + " ".join(INTERNAL_NETS)


def without_layout(text, source):
    """A netlist's text with pre_layout=0 on every sg13_lv_nmos instance and its gate and body nets as ports."""
    lines = text.split("\n")
    spans = statements(lines)
    found = 0
    for first, last in spans:
        statement = " ".join(lines[first:last + 1])
        if not statement.lstrip().upper().startswith("X") or MODEL not in statement.split():
            continue
        if re.search(rf"\b{LAYOUT_PARAM}\b", statement, re.IGNORECASE):
            raise DrawnFitError(f"{source}: {statement.split()[0]} already names {LAYOUT_PARAM}")
        lines[last] = lines[last].rstrip() + f" {LAYOUT_PARAM}=0"
        found += 1
    if not found:
        raise DrawnFitError(f"{source}: holds no {MODEL} instance")
    expose_nets(lines, spans, source)
    return "\n".join(lines)


def layout_copy(netlist, folder):
    """A copy of netlist in folder with pre_layout=0 on its devices; its path."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise DrawnFitError(f"netlist {netlist} cannot be read ({error.strerror})") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / netlist.name
    copy.write_text(without_layout(text, netlist))
    return copy


# ----------------------------------------------------------------------------
# Deck of one corner and temperature
# ----------------------------------------------------------------------------
# Every width is placed ten times, on and off, driven at each of the five
# ports in turn. Every port of a placement has a source of its own, so its
# current is read apart from the others. The G terminal stays on a plain DC
# source at the gate level, so the gate rhigh ends at AC ground.

def placements(cells):
    """(instance name, state, drive) of every placed device, in deck order."""
    for fet in cells:
        for state in STATES:
            for drive in PORTS:
                yield fit.instance(fet.cell, state, drive), state, drive


def levels(corner, state):
    """{port: DC level in V} of a placement."""
    gate = corner.vdd if state == "on" else 0.0
    return {"d": 0.0, "s": 0.0, "r": corner.vdd, "b": 0.0, "g": gate}


def deck(corner, temp, cells, netlists):
    lines = [f"five-port device fit at pre_layout=0, {corner.name} and {temp:g} C", ngspice.header(corner, temp).rstrip("\n")]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    for fet in cells:
        for name, state, drive in placements([fet]):
            level = levels(corner, state)
            lines.append(f"X{name} d_{name} s_{name} c_{name} r_{name} 0 g_{name} b_{name} {fet.cell}")
            lines += [f"V{port.upper()}{name} {port}_{name} 0 dc {level[port]:g} ac {1 if drive == port else 0}" for port in PORTS]
            lines.append(f"VC{name} c_{name} 0 {level['g']:g}")

    lines += [".control", "op"]
    lines += [f'echo "body_{name} = $&v(b_{name})"' for name, _, _ in placements(cells)]
    lines.append(f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}")
    for name, _, _ in placements(cells):
        for port in PORTS:
            lines += fit.current_echoes(name, port)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def check_bodies(figures, cells):
    fit.check_bodies(figures, cells, [placed for placed, _, _ in placements(cells)], DrawnFitError)


def port_matrix(figures, fet, state):
    """(5, 5) Y matrix of one placed width in S, row the port read, column the port driven."""
    y = np.zeros((len(PORTS), len(PORTS)), dtype=complex)
    for column, drive in enumerate(PORTS):
        for row, port in enumerate(PORTS):
            name = f"{fit.instance(fet.cell, state, drive)}_i{port}"
            try:
                y[row, column] = figures[f"{name}_re"] + 1j * figures[f"{name}_im"]
            except KeyError:
                raise DrawnFitError(f"{name} was not printed") from None
    return y


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def fit_point(corner, temp, cells, netlists, folder):
    folder = Path(folder)
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise DrawnFitError(f"netlist {netlist} is missing")
    copies = [layout_copy(netlist, folder / CELLS_FOLDER) for netlist in netlists]
    figures = ngspice.run(deck(corner, temp, cells, copies), folder / RUN_FOLDER)
    return fit_lines(corner, temp, cells, figures)


def fit_all(limits, size_files, netlists, folder, jobs=None):
    corners, temperatures = ngspice.read_limits(limits)
    cells = fit.read_cells(size_files)
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    points = [(corner, temp) for corner in corners for temp in temperatures]
    jobs = jobs or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = pool.map(lambda point: fit_point(*point, cells, netlists, folder / f"{point[0].name}_{point[1]:g}"), points)
        return cells, list(results)


# ----------------------------------------------------------------------------
# fit_drawn.toml
# ----------------------------------------------------------------------------

def write(path, cells, points, limits):
    fet = cells[0]
    table = {
        "device": {
            "model":         MODEL,
            "pre_layout":    0,
            "length_um":     sizes.GATE_LENGTH_UM,
            "finger_um":     fet.finger_um,
            "gate_res_ohm":  fet.gate.ohms,
            "body_res_ohm":  fet.body.ohms,
            "frequency_hz":  FREQUENCY_HZ,
            "widths_um":     [cell.width_um for cell in cells],
            "ports":         list(PORTS),
        },
        "point": [],
    }
    for point in points:
        entry = {"corner": point.corner, "temp": point.temp, "vdd": point.vdd}
        for key in LINE_KEYS:
            value = point.lines[key]
            entry[key] = {"slope": value.slope, "fixed": value.fixed, "residual": value.residual}
        table["point"].append(entry)
    first = (f"# fit_drawn.toml    generated by bonpole fit-drawn from {limits} and the device netlists "
             f"at {LAYOUT_PARAM}=0; do not edit")
    tomlfile.write(path, table, first)


def read(path):
    """{(corner, temp): RingPoint} of a fit_drawn.toml."""
    table = tomlfile.read(path, DrawnFitError)
    device = table.get("device")
    if not isinstance(device, dict) or device.get(LAYOUT_PARAM) != 0:
        raise DrawnFitError(f"{path}: no device table at {LAYOUT_PARAM}=0")
    if device.get("ports") != list(PORTS):
        raise DrawnFitError(f"{path}: the device has ports {device.get('ports')}, not {list(PORTS)}")
    entries = table.get("point", [])
    if not isinstance(entries, list):
        raise DrawnFitError(f"{path}: 'point' is no array of tables")
    points = {}
    for entry in entries:
        try:
            parts = {key: Line(*(fit.number(entry[key][part]) for part in ("slope", "fixed", "residual"))) for key in LINE_KEYS}
            if not isinstance(entry["corner"], str):
                raise ValueError("corner")
            point = RingPoint(entry["corner"], fit.number(entry["temp"]), fit.number(entry["vdd"]), parts)
        except (KeyError, TypeError, ValueError) as error:
            raise DrawnFitError(f"{path}: a fitted point lacks or garbles {error}") from None
        if (point.corner, point.temp) in points:
            raise DrawnFitError(f"{path}: {point.corner} at {point.temp:g} C is given twice")
        points[point.corner, point.temp] = point
    if not points:
        raise DrawnFitError(f"{path}: holds no fitted point")
    return points
