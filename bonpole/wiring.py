# ============================================================================
# wiring.py    extracted switch cells against their schematics
# ============================================================================

import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bonpole import fit, ngspice, spice, tomlfile, twoport

BENCHES   = Path(__file__).resolve().parents[1] / "benches" / "wiring"
PORTS     = ("D", "S", "G", "VDD", "VSS")
BODY      = "body"
CURRENT_A = 1e-3
KINDS     = ("schematic", "extracted")
RUNS      = ("resistance", "on", "off")
POINTS    = ("tt:27", "ss:125")


class WiringError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Netlist:
    path: Path
    cell: str
    capacitance_ff: float


def statements(text, path):
    return [(number, line.split()) for number, line in spice.logical_lines(text, path, WiringError)]


def subcircuit(lines, cell, path):
    """Statements between .subckt cell and its .ends, after the port check."""
    starts = [index for index, (_, words) in enumerate(lines)
              if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower()]
    if not starts:
        raise WiringError(f"{path}: no .subckt {cell}")
    if len(starts) > 1:
        raise WiringError(f"{path}: .subckt {cell} is defined {len(starts)} times")
    start = starts[0]

    ports = []
    for word in lines[start][1][2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    if [port.upper() for port in ports] != list(PORTS):
        raise WiringError(f"{path}: .subckt {cell} has the ports {' '.join(ports) or 'none'}, not {' '.join(PORTS)}")

    body = []
    for number, words in lines[start + 1:]:
        keyword = words[0].lower()
        if keyword == ".ends":
            return body
        if keyword == ".subckt":
            raise WiringError(f"{path}:{number}: .subckt inside .subckt {cell} is not read")
        body.append((number, words))
    raise WiringError(f"{path}: .subckt {cell} has no .ends")


def read_netlist(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise WiringError(f"{path}: not a text netlist") from None
    if "\0" in text:
        raise WiringError(f"{path}: not a text netlist")

    body = subcircuit(statements(text, path), cell, path)
    if not any(word.lower() == BODY for _, words in body for word in words[1:]):
        raise WiringError(f"{path}: .subckt {cell} has no net {BODY}")

    total = 0.0
    for number, words in body:
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise WiringError(f"{path}:{number}: capacitor {words[0]} has no value")
        value = spice.number(re.sub(r"^c=", "", words[3], flags=re.IGNORECASE))
        if value is None:
            raise WiringError(f"{path}:{number}: capacitor {words[0]} value {words[3]!r} does not parse")
        total += value
    return Netlist(path, cell, total * 1e15)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def fill(template, values):
    try:
        return ngspice.fill(BENCHES / template, values)
    except ngspice.NgspiceError as error:
        raise WiringError(str(error)) from None


def deck(netlist, corner, temp, bench):
    gate = 0.0 if bench == "off" else corner.vdd
    values = {
        "HEADER":  ngspice.header(corner, temp).rstrip("\n"),
        "NETLIST": Path(netlist.path).resolve(),
        "CELL":    netlist.cell,
        "GATE":    f"{gate:g}",
        "SUPPLY":  f"{corner.vdd:g}",
    }
    if bench == "resistance":
        return fill("resistance.spice", dict(values, CURRENT=f"{CURRENT_A:g}"))
    return fill("sparam.spice", dict(values, Z0=f"{twoport.Z0:g}", FREQUENCY=f"{fit.FREQUENCY_HZ:g}"))


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def check_body(volts, where):
    if abs(volts) > fit.BODY_LIMIT_V:
        raise WiringError(f"{where}: body is {volts * 1e3:.4g} mV, more than {fit.BODY_LIMIT_V * 1e3:g} mV from 0 V, "
                          f"so no figure is taken")


def check_operating_point(log, where):
    if "transient op" in log.lower():
        raise WiringError(f"{where}: ngspice found the operating point only by a transient op, so no figure is taken")


def measure(netlist, corner, temp, bench, folder):
    """Resistance in ohm, or -20 log10 |S21| in dB with the gate on or off."""
    where = f"{netlist.path} at {corner.name} {temp:g} C, {bench} run in {folder}"
    wanted = ("body", "v_d") if bench == "resistance" else ("body", "s21_re", "s21_im")
    try:
        figures = ngspice.run(deck(netlist, corner, temp, bench), folder, wanted)
    except ngspice.NgspiceError as error:
        raise WiringError(f"{where}: {error}") from None
    check_operating_point((Path(folder) / ngspice.LOG_NAME).read_text(), where)
    check_body(figures["body"], where)

    if bench == "resistance":
        return figures["v_d"] / CURRENT_A
    loss = float(twoport.loss_db(complex(figures["s21_re"], figures["s21_im"])))
    if not math.isfinite(loss):
        raise WiringError(f"{where}: S21 is zero")
    return loss


# ----------------------------------------------------------------------------
# Cells and points
# ----------------------------------------------------------------------------

def points_of(limits, texts):
    """(corner, temperature) of each 'corner:temperature' text."""
    corners, _ = ngspice.read_limits(limits)
    named = {corner.name: corner for corner in corners}
    points = []
    for text in texts:
        name, _, temp = text.partition(":")
        if name not in named:
            raise WiringError(f"point {text!r}: {limits} has no corner {name!r}")
        try:
            value = float(temp)
        except ValueError:
            raise WiringError(f"point {text!r} needs a temperature, as in tt:27") from None
        if not math.isfinite(value):
            raise WiringError(f"point {text!r} needs a finite temperature")
        points.append((named[name], value))
    if not points:
        raise WiringError("no point given")
    return points


def measure_all(cells, limits, schematics, extracted, runs, point_texts=POINTS, jobs=None):
    """One report entry for each cell and point."""
    cells = list(dict.fromkeys(cells))
    points = points_of(limits, point_texts)
    folders = {"schematic": Path(schematics), "extracted": Path(extracted)}
    netlists = {(cell, kind): read_netlist(folders[kind] / f"{cell}.spice", cell) for cell in cells for kind in KINDS}

    runs = Path(runs)
    for cell in cells:
        shutil.rmtree(runs / cell, ignore_errors=True)
    planned = [(cell, corner, temp, kind, bench)
               for cell in cells for corner, temp in points for kind in KINDS for bench in RUNS]

    def one(plan):
        cell, corner, temp, kind, bench = plan
        folder = runs / cell / f"{corner.name}_{temp:g}" / f"{kind}_{bench}"
        return measure(netlists[cell, kind], corner, temp, bench, folder)

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        values = dict(zip(planned, pool.map(one, planned)))

    entries = []
    for cell in cells:
        for corner, temp in points:
            figure = {(kind, bench): values[cell, corner, temp, kind, bench] for kind in KINDS for bench in RUNS}
            before, after = figure["schematic", "resistance"], figure["extracted", "resistance"]
            if before <= 0:
                raise WiringError(f"{netlists[cell, 'schematic'].path} at {corner.name} {temp:g} C: "
                                  f"resistance of {before:.4g} ohm gives no wiring fraction")
            entries.append({
                "cell":                 cell,
                "corner":               corner.name,
                "temp":                 temp,
                "vdd":                  corner.vdd,
                "schematic":            str(netlists[cell, "schematic"].path),
                "extracted":            str(netlists[cell, "extracted"].path),
                "r_schematic_ohm":      before,
                "r_extracted_ohm":      after,
                "wiring_ohm":           after - before,
                "wiring_fraction":      (after - before) / before,
                "wiring_ff":            netlists[cell, "extracted"].capacitance_ff,
                "il_on_schematic_db":   figure["schematic", "on"],
                "il_on_extracted_db":   figure["extracted", "on"],
                "iso_off_schematic_db": figure["schematic", "off"],
                "iso_off_extracted_db": figure["extracted", "off"],
            })
    return entries


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def write(path, entries, limits):
    table = {
        "frequency_hz": fit.FREQUENCY_HZ,
        "z0_ohm":       twoport.Z0,
        "current_a":    CURRENT_A,
        "point":        entries,
    }
    first = (f"# {Path(path).name}    generated by bonpole wiring from {limits}, "
             f"the schematic and the extracted netlists; do not edit")
    tomlfile.write(path, table, first)


def table(entries):
    heading = (f"{'cell':<16}{'point':<10}{'R sch':>8}{'R ext':>8}{'wiring':>8}{'part':>7}{'C wiring':>10}"
               f"{'IL on sch':>11}{'ext':>7}{'iso off sch':>13}{'ext':>7}")
    units = f"{'':<26}{'ohm':>8}{'ohm':>8}{'ohm':>8}{'%':>7}{'fF':>10}{'dB':>11}{'dB':>7}{'dB':>13}{'dB':>7}"
    lines = [heading, units]
    for entry in entries:
        lines.append(
            f"{entry['cell']:<16}{entry['corner'] + ' ' + format(entry['temp'], 'g') + ' C':<10}"
            f"{entry['r_schematic_ohm']:>8.3f}{entry['r_extracted_ohm']:>8.3f}{entry['wiring_ohm']:>8.3f}"
            f"{entry['wiring_fraction'] * 100:>7.1f}{entry['wiring_ff']:>10.2f}"
            f"{entry['il_on_schematic_db']:>11.3f}{entry['il_on_extracted_db']:>7.3f}"
            f"{entry['iso_off_schematic_db']:>13.2f}{entry['iso_off_extracted_db']:>7.2f}")
    return "\n".join(lines)
