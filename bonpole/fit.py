# ============================================================================
# fit.py    pi-section fit of the isolated switch device
# ============================================================================

import math
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from bonpole import ngspice, sizes, tomlfile, twoport

FREQUENCY_HZ      = 39e9
GATE_FREQUENCY_HZ = 1e6
BODY_LIMIT_V      = 0.05
STATES            = ("on", "off")
DRIVES            = ("d", "s")
GATE              = "g"


class FitError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Fitted lines
# ----------------------------------------------------------------------------
# Each part of the pi section is a straight line in the device width, or in
# its inverse for the on resistance and reactance. Capacitances are in fF,
# conductances in uS and resistances in ohm. The gate capacitance is taken at
# GATE_FREQUENCY_HZ with drain, source and supply at AC ground.

@dataclass(frozen=True)
class Line:
    slope: float
    fixed: float
    residual: float

    def at(self, x):
        return self.slope * x + self.fixed


@dataclass(frozen=True)
class FitPoint:
    corner: str
    temp: float
    vdd: float
    ron: Line           # ohm against 1/W in 1/um, slope in ohm um
    xon: Line           # ohm against 1/W
    coff: Line          # fF against W in um
    goff: Line          # uS against W
    cterm_on_d: Line    # fF against W, drain to AC ground
    cterm_on_s: Line
    gterm_on_d: Line    # uS against W
    gterm_on_s: Line
    cterm_off_d: Line
    cterm_off_s: Line
    gterm_off_d: Line
    gterm_off_s: Line
    cgate_on: Line      # fF against W, at the G port with the gate at VDD
    cgate_off: Line     # fF against W, with the gate at 0 V

    def device(self, width_um, on, frequency_hz):
        """The device of width_um as a twoport.Pi over frequency_hz, drain side first."""
        omega = 2 * np.pi * np.asarray(frequency_hz, dtype=float)
        state = "on" if on else "off"
        terminal = {}
        for side in DRIVES:
            c = getattr(self, f"cterm_{state}_{side}").at(width_um) * 1e-15
            g = getattr(self, f"gterm_{state}_{side}").at(width_um) * 1e-6
            terminal[side] = g + 1j * omega * c
        if on:
            z = (self.ron.at(1 / width_um) + 1j * self.xon.at(1 / width_um)) * np.ones_like(omega)
        else:
            z = 1 / (self.goff.at(width_um) * 1e-6 + 1j * omega * self.coff.at(width_um) * 1e-15)
        return twoport.Pi(z, terminal["d"], terminal["s"])


def line(x, y):
    """Least-squares line through (x, y) and the largest distance of a point from it."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3 or len(set(x.tolist())) < 3:
        raise FitError(f"a line needs three distinct widths, found {x.tolist()}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"a line cannot pass through {y.tolist()}")
    slope, fixed = np.polyfit(x, y, 1)
    residual = float(np.max(np.abs(y - (slope * x + fixed))))
    return Line(float(slope), float(fixed), residual)


# ----------------------------------------------------------------------------
# Deck of one corner and temperature
# ----------------------------------------------------------------------------
# Every width is placed six times. Four placements, on and off, are driven
# once at the drain and once at the source, so one AC point gives every Y
# parameter. The other two, on and off, are driven at the gate, and its
# capacitance is read in a second AC point at GATE_FREQUENCY_HZ. At 1 MHz the
# 10 kohm gate resistor lowers the reading by a part (omega R C)^2, below
# 2e-10 for 200 fF. The frequency must not be raised, because a slower part of
# the gate current already lowers the reading by almost 1 % at 10 MHz.

def instance(cell, state, drive):
    return f"{cell}_{state}_{drive}"


def placements(cells):
    """(instance name, state, drive) of every placed device, in deck order."""
    for fet in cells:
        for state in STATES:
            for drive in DRIVES + (GATE,):
                yield instance(fet.cell, state, drive), state, drive


def deck(corner, temp, cells, netlists):
    lines = [f"device fit at {corner.name} and {temp:g} C", ngspice.header(corner, temp).rstrip("\n")]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    lines.append(f"VDD vdd 0 {corner.vdd:g}")
    for fet in cells:
        for name, state, drive in placements([fet]):
            gate = f"{corner.vdd:g}" if state == "on" else "0"
            lines += [
                f"X{name} d_{name} s_{name} g_{name} vdd 0 {fet.cell}",
                f"VD{name} d_{name} 0 dc 0 ac {1 if drive == 'd' else 0}",
                f"VS{name} s_{name} 0 dc 0 ac {1 if drive == 's' else 0}",
                f"VG{name} g_{name} 0 dc {gate} ac 1" if drive == GATE else f"VG{name} g_{name} 0 {gate}",
            ]
    lines.append(".nodeset " + " ".join(f"v(x{name}.body)=0" for name, _, _ in placements(cells)))

    lines += [".control", "op"]
    lines += [f'echo "body_{name} = $&v(x{name}.body)"' for name, _, _ in placements(cells)]
    lines.append(f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}")
    for name, _, drive in placements(cells):
        if drive == GATE:
            continue
        for port in DRIVES:
            lines += current_echoes(name, port)

    lines.append(f"ac lin 1 {GATE_FREQUENCY_HZ:g} {GATE_FREQUENCY_HZ:g}")
    for name, _, drive in placements(cells):
        if drive == GATE:
            lines += [f"let part = imag(-i(vg{name}))", f'echo "{name}_ig_im = $&part"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def current_echoes(name, port):
    """Control lines that print the real and imaginary parts of the current into one port of a placement."""
    current = f"-i(v{port}{name})"
    return [f"let part = real({current})", f'echo "{name}_i{port}_re = $&part"',
            f"let part = imag({current})", f'echo "{name}_i{port}_im = $&part"']


# ----------------------------------------------------------------------------
# Y parameters to lines
# ----------------------------------------------------------------------------

def check_bodies(figures, cells, names=None, error=FitError):
    """Every placement's body printed and within BODY_LIMIT_V of 0 V; names default to this deck's placements."""
    for placed in names if names is not None else [placed for placed, _, _ in placements(cells)]:
        name = f"body_{placed}"
        if name not in figures:
            raise error(f"{name} was not printed")
        if abs(figures[name]) > BODY_LIMIT_V:
            raise error(f"{name} is {figures[name]:.4g} V, more than {BODY_LIMIT_V * 1e3:g} mV from 0 V")


def admittances(figures, fet, state):
    """(series, drain terminal, source terminal) admittances of one placed width, in S."""
    def current(drive, port):
        name = f"{instance(fet.cell, state, drive)}_i{port}"
        try:
            return figures[f"{name}_re"] + 1j * figures[f"{name}_im"]
        except KeyError:
            raise FitError(f"{name} was not printed") from None

    y11, y21 = current("d", "d"), current("d", "s")
    y12, y22 = current("s", "d"), current("s", "s")
    series = -(y12 + y21) / 2
    return series, y11 - series, y22 - series


def gate_capacitance(figures, fet, state):
    """Capacitance at the G port of one placed width, in fF."""
    name = f"{instance(fet.cell, state, GATE)}_ig"
    if f"{name}_im" not in figures:
        raise FitError(f"{name} was not printed")
    return figures[f"{name}_im"] / (2 * math.pi * GATE_FREQUENCY_HZ) * 1e15


def fit_lines(corner, temp, cells, figures):
    check_bodies(figures, cells)
    omega = 2 * math.pi * FREQUENCY_HZ
    width = np.array([fet.width_um for fet in cells])
    parts = {}
    for state in STATES:
        series, drain, source = zip(*(admittances(figures, fet, state) for fet in cells))
        series, drain, source = np.array(series), np.array(drain), np.array(source)
        if state == "on":
            z = 1 / series
            parts["ron"] = line(1 / width, z.real)
            parts["xon"] = line(1 / width, z.imag)
        else:
            parts["coff"] = line(width, series.imag / omega * 1e15)
            parts["goff"] = line(width, series.real * 1e6)
        for side, y in (("d", drain), ("s", source)):
            parts[f"cterm_{state}_{side}"] = line(width, y.imag / omega * 1e15)
            parts[f"gterm_{state}_{side}"] = line(width, y.real * 1e6)
        parts[f"cgate_{state}"] = line(width, [gate_capacitance(figures, fet, state) for fet in cells])
    return FitPoint(corner.name, temp, corner.vdd, **parts)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_cells(size_files):
    return check_cells([sizes.read_switch_fet(path) for path in size_files])


def check_cells(cells):
    if len(cells) < 3:
        raise FitError(f"the fit needs three widths, given {len(cells)}")
    gates = {(fet.finger_um, fet.gate, fet.body) for fet in cells}
    if len(gates) != 1:
        raise FitError("the fitted widths must share finger width, gate and body resistors")
    return cells


def fit_point(corner, temp, cells, netlists, folder):
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise FitError(f"netlist {netlist} is missing")
    figures = ngspice.run(deck(corner, temp, cells, netlists), folder)
    return fit_lines(corner, temp, cells, figures)


def fit_all(limits, size_files, netlists, folder, jobs=None):
    corners, temperatures = ngspice.read_limits(limits)
    cells = read_cells(size_files)
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    points = [(corner, temp) for corner in corners for temp in temperatures]
    jobs = jobs or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = pool.map(lambda point: fit_point(*point, cells, netlists, folder / f"{point[0].name}_{point[1]:g}"), points)
        return cells, list(results)


# ----------------------------------------------------------------------------
# fit.toml
# ----------------------------------------------------------------------------

LINE_KEYS = [field.name for field in fields(FitPoint) if field.type is Line]


def write(path, cells, points, limits):
    fet = cells[0]
    table = {
        "device": {
            "model":         "sg13_lv_nmos",
            "length_um":     sizes.GATE_LENGTH_UM,
            "finger_um":     fet.finger_um,
            "gate_res_ohm":  fet.gate.ohms,
            "body_res_ohm":  fet.body.ohms,
            "frequency_hz":  FREQUENCY_HZ,
            "widths_um":     [cell.width_um for cell in cells],
        },
        "point": [],
    }
    for point in points:
        entry = {"corner": point.corner, "temp": point.temp, "vdd": point.vdd}
        for key in LINE_KEYS:
            value = getattr(point, key)
            entry[key] = {"slope": value.slope, "fixed": value.fixed, "residual": value.residual}
        table["point"].append(entry)
    first = f"# fit.toml    generated by bonpole fit from {limits} and the device netlists; do not edit"
    tomlfile.write(path, table, first)


def number(item):
    if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
        raise ValueError(f"{item!r} is no number")
    return float(item)


def read(path):
    """{(corner, temp): FitPoint} of a fit.toml."""
    table = tomlfile.read(path, FitError)
    points = {}
    for entry in table.get("point", []):
        try:
            parts = {key: Line(*(number(entry[key][part]) for part in ("slope", "fixed", "residual"))) for key in LINE_KEYS}
            point = FitPoint(entry["corner"], number(entry["temp"]), number(entry["vdd"]), **parts)
        except (KeyError, TypeError, ValueError) as error:
            raise FitError(f"{path}: a fitted point lacks or garbles {error}") from None
        points[point.corner, point.temp] = point
    if not points:
        raise FitError(f"{path}: holds no fitted point")
    return points
