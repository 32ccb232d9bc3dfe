# ============================================================================
# resonance.py    resonator cells simulated against their closed form
# ============================================================================

import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bonpole import fit, inductor, lines, ngspice, spice, tomlfile, tuning, wiring

ROOT    = Path(__file__).resolve().parents[1]
BENCH   = ROOT / "benches" / "resonator" / "resonance.spice"
MODEL   = ROOT / "models" / "inductor2.lib"
KINDS   = ("schematic", "extracted")
POINT   = ("tt", 27.0)
SWEEP   = (1201, 20e9, 80e9)    # points, start and stop of the AC sweep
WANTED  = ("body_alone", "body_tuned", "alone_hz", "tuned_hz", "device_s")


class ResonanceError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Closed form
# ----------------------------------------------------------------------------

def admittance(frequency_hz, entry, wiring_f=0.0, branch_h=0.0, tank_h=0.0, device_f=0.0):
    """Admittance into P with N at ground: the model's inductor, its substrate capacitance at P, the cap_cmim,
    wiring at P, lead inductance in the inductor's branch and in series with the whole tank, and a device across."""
    omega = 2 * math.pi * frequency_hz
    branch = entry["series_ohm"] + 1j * omega * (entry["inductance_ph"] * 1e-12 + branch_h)
    tank = 1 / branch + 1j * omega * (entry["cap_ff"] + entry["substrate_ff"]) * 1e-15
    outside = 1 / (1j * omega * tank_h + 1 / tank) if tank_h else tank
    return outside + 1j * omega * (wiring_f + device_f)


def resonance_hz(entry, low=1e9, high=200e9, steps=200, **parts):
    """The lowest frequency where the admittance's susceptance rises through zero."""
    grid = [low * (high / low) ** (index / steps) for index in range(steps + 1)]
    values = [admittance(frequency, entry, **parts).imag for frequency in grid]
    for (f1, b1), (f2, b2) in zip(zip(grid, values), zip(grid[1:], values[1:])):
        if b1 < 0 <= b2:
            for _ in range(100):
                middle = (f1 + f2) / 2
                if admittance(middle, entry, **parts).imag < 0:
                    f1 = middle
                else:
                    f2 = middle
            return (f1 + f2) / 2
    raise ResonanceError(f"{entry['cell']} has no parallel resonance from {low / 1e9:g} to {high / 1e9:g} GHz")


def read_leads(path):
    """Loop inductance of the drawn lead pairs in the inductor's branch and in series with the tank, in H."""
    table = tomlfile.read(path, ResonanceError)
    totals = {"inductor": 0.0, "tank": 0.0}
    leads = table.get("lead")
    if not isinstance(leads, list) or not leads:
        raise ResonanceError(f"{path}: holds no [[lead]]")
    for lead in leads:
        try:
            where, metal = lead["where"], lead["metal"]
            sizes = [lead[key] for key in ("length_um", "width_um", "spacing_um")]
        except (KeyError, TypeError) as error:
            raise ResonanceError(f"{path}: a lead lacks or garbles {error}") from None
        if any(isinstance(size, bool) or not isinstance(size, (int, float)) for size in sizes):
            raise ResonanceError(f"{path}: a lead lacks or garbles its sizes {sizes!r}")
        if where not in totals or metal not in inductor.METAL_THICKNESS_UM or not all(map(math.isfinite, sizes)):
            raise ResonanceError(f"{path}: lead {lead.get('name')!r} is {where!r} on {metal!r}")
        length, width, spacing = sizes
        try:
            totals[where] += inductor.pair_inductance_h(length, width, inductor.METAL_THICKNESS_UM[metal], spacing)
        except inductor.InductorError as error:
            raise ResonanceError(f"{path}: lead {lead.get('name')!r}: {error}") from None
    return totals["inductor"], totals["tank"]


# ----------------------------------------------------------------------------
# Extracted wiring
# ----------------------------------------------------------------------------

def wiring_capacitance_f(path, cell, port="P"):
    """Capacitance of the extracted cell from the port's net to every other net."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ResonanceError(f"{path}: cannot read ({error.strerror})") from None
    inside, found, total = False, False, 0.0
    for number, line in spice.logical_lines(text, path, ResonanceError):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "c":
            value = spice.number(words[3]) if len(words) == 4 else None
            if value is None:
                raise ResonanceError(f"{path}:{number}: '{line.strip()[:80]}' is no two-node C with a value")
            nets = [node.split(".")[0].lower() for node in words[1:3]]
            if nets.count(port.lower()) == 1:
                total += value
    if not found:
        raise ResonanceError(f"{path}: no .subckt {cell}")
    return total


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def deck(resonator, device, rescell, devcell, corner, temp):
    values = {
        "HEADER":    ngspice.header(corner, temp).rstrip("\n"),
        "MODEL":     MODEL,
        "RESONATOR": Path(resonator).resolve(),
        "DEVICE":    Path(device).resolve(),
        "RESCELL":   rescell,
        "DEVCELL":   devcell,
        "SUPPLY":    f"{corner.vdd:g}",
        "POINTS":    SWEEP[0],
        "START":     f"{SWEEP[1]:g}",
        "STOP":      f"{SWEEP[2]:g}",
        "FREQUENCY": f"{fit.FREQUENCY_HZ:g}",
    }
    try:
        return ngspice.fill(BENCH, values)
    except ngspice.NgspiceError as error:
        raise ResonanceError(str(error)) from None


def simulate(resonator, device, rescell, devcell, corner, temp, folder):
    """Resonance alone and across the off device, in Hz, and the device's capacitance at fit.FREQUENCY_HZ, in F."""
    where = f"{resonator} with {device} at {corner.name} {temp:g} C in {folder}"
    try:
        figures = ngspice.run(deck(resonator, device, rescell, devcell, corner, temp), folder, WANTED)
    except ngspice.NgspiceError as error:
        raise ResonanceError(f"{where}: {error}") from None
    try:
        wiring.check_operating_point((Path(folder) / ngspice.LOG_NAME).read_text(), where)
        for name in ("body_alone", "body_tuned"):
            wiring.check_body(figures[name], f"{where}, {name}")
    except wiring.WiringError as error:
        raise ResonanceError(str(error)) from None
    return figures["alone_hz"], figures["tuned_hz"], figures["device_s"] / (2 * math.pi * fit.FREQUENCY_HZ)


def study(entry, netlists, leads, limits, runs):
    """The resonator entry of a tuning file against its two simulations, as one table."""
    corners, _ = ngspice.read_limits(limits)
    corner = next((corner for corner in corners if corner.name == POINT[0]), None)
    if corner is None:
        raise ResonanceError(f"{limits}: has no corner {POINT[0]}")
    cell, devcell = entry["cell"], f"switch_fet_w{entry['device_um']:g}"
    folder = Path(runs) / cell
    if folder.exists():
        shutil.rmtree(folder)

    simulated = {}
    for kind in KINDS:
        simulated[kind] = simulate(Path(netlists[kind]) / f"{cell}.spice", Path(netlists[kind]) / f"{devcell}.spice",
                                   cell, devcell, corner, POINT[1], folder / kind)

    wiring = wiring_capacitance_f(Path(netlists["extracted"]) / f"{cell}.spice", cell)
    branch, tank = read_leads(leads)
    device_ff = entry["device_ff"] * 1e-15
    closed = {
        "alone":          resonance_hz(entry),
        "tuned":          resonance_hz(entry, device_f=device_ff),
        "alone_wired":    resonance_hz(entry, wiring_f=wiring),
        "tuned_wired":    resonance_hz(entry, wiring_f=wiring, device_f=simulated["extracted"][2]),
        "alone_leads":    resonance_hz(entry, wiring_f=wiring, branch_h=branch, tank_h=tank),
        "tuned_leads":    resonance_hz(entry, wiring_f=wiring, branch_h=branch, tank_h=tank, device_f=simulated["extracted"][2]),
    }
    row = {"cell": cell, "device": devcell, "corner": corner.name, "temp": POINT[1]}
    row.update({f"closed_{name}_ghz": value / 1e9 for name, value in closed.items()})
    for kind in KINDS:
        alone, tuned, device = simulated[kind]
        row.update({f"{kind}_alone_ghz": alone / 1e9, f"{kind}_tuned_ghz": tuned / 1e9, f"{kind}_device_ff": device * 1e15})
    row.update({"wiring_ff": wiring * 1e15, "lead_inductor_ph": branch * 1e12, "lead_tank_ph": tank * 1e12,
                "model_device_ff": entry["device_ff"]})
    return row


def write(path, rows, tuning_file, top_rows=(), top_sources=None):
    first = f"# resonance.toml    generated by bonpole resonance from {tuning_file}, the resonator netlists"
    table = {"resonator": rows}
    if top_rows:
        first += f", {', '.join(str(source) for source in top_sources)}"
        table["extracted_top"] = list(top_rows)
    tomlfile.write(path, table, first + " and ngspice; do not edit")


def study_all(tuning_file, schematics, extracted, leads_folder, limits, runs):
    table = tomlfile.read(tuning_file, ResonanceError)
    entries = table.get("resonator", [])
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise ResonanceError(f"{tuning_file}: holds no [[resonator]] tables")
    rows = []
    for entry in entries:
        tuning.read(tuning_file, entry.get("cell"))
        rows.append(study(entry, {"schematic": schematics, "extracted": extracted},
                          Path(leads_folder) / f"{entry['cell']}.leads.toml", limits, runs))
    return rows


def table_text(rows):
    lines = [f"{'cell':<16}{'':>12}{'closed':>9}{'+wiring':>9}{'+leads':>9}{'schem':>9}{'extr':>9}   GHz"]
    for row in rows:
        for part in ("alone", "tuned"):
            lines.append(f"{row['cell']:<16}{part:>12}{row[f'closed_{part}_ghz']:>9.3f}{row[f'closed_{part}_wired_ghz']:>9.3f}"
                         f"{row[f'closed_{part}_leads_ghz']:>9.3f}{row[f'schematic_{part}_ghz']:>9.3f}{row[f'extracted_{part}_ghz']:>9.3f}")
    return "\n".join(lines)



# ----------------------------------------------------------------------------
# Shunt nodes of the extracted switch
# ----------------------------------------------------------------------------

TOP_BENCH  = ROOT / "benches" / "resonator" / "top.spice"
TOP_SWEEP  = (801, 30e9, 50e9)
TOP_POINTS = (("tt", 27.0), ("ss", 125.0))
TOLERANCE  = 0.02                   # of the tuning frequency
INSTANCES  = {"transmit": "xtransmit", "receive": "xreceive"}
BODY_ROLES = ("XTS", "XTH", "XRS", "XRH1", "XRH2")

# A shunt's resonator is across the device while the device is off: the
# transmit shunt in transmit mode, the receive shunts in receive mode.
OFF_MODE = {"tx_shunt": "transmit", "rx_shunt1": "receive", "rx_shunt2": "receive"}
INDUCTOR = re.compile(r"(?im)^(Lline_(\w+)_(\d+))\s+(\S+)\s+(\S+)\s+\S+\s*$")


@dataclass(frozen=True)
class ShuntNode:
    role: str
    resonator: str
    device: str
    net: str
    mode: str
    probe: str          # extracted node whose voltage is taken
    inductors: tuple    # line inductors that carry the current into the node
    sizing_ghz: float


def _sized(sizing_path):
    table = tomlfile.read(sizing_path, ResonanceError)
    devices = {entry.get("role"): entry for entry in table.get("device", []) if isinstance(entry, dict)}
    resonators = table.get("resonator")
    if not isinstance(resonators, list) or not resonators:
        raise ResonanceError(f"{sizing_path}: holds no [[resonator]]")
    found = []
    for entry in resonators:
        role = entry.get("role") if isinstance(entry, dict) else None
        if role not in OFF_MODE:
            raise ResonanceError(f"{sizing_path}: resonator role {role!r} is no shunt of the switch")
        device = devices.get(role)
        tuned = entry.get("tuned_ghz")
        if device is None or not isinstance(device.get("instance"), str) or not isinstance(entry.get("instance"), str):
            raise ResonanceError(f"{sizing_path}: the {role} resonator or its device has no instance")
        if isinstance(tuned, bool) or not isinstance(tuned, (int, float)) or not math.isfinite(tuned):
            raise ResonanceError(f"{sizing_path}: the {role} resonator has no tuned_ghz")
        found.append((role, entry["instance"], device["instance"], float(tuned)))
    return found


def shunt_nodes(sizing_path, schematic, lines_file, netlist_text):
    """Each shunt node of the switch with the line inductors that feed it in the netlist with its lines."""
    inserted = {}
    for row in INDUCTOR.finditer(netlist_text):
        inserted.setdefault(row[2].casefold(), []).append((row[1], row[5]))

    nodes = []
    for role, resonator, device, tuned in _sized(sizing_path):
        drains = [entry.nets[0] for entry in schematic.devices
                  if entry.path.casefold().startswith(f"{device}.".casefold()) and entry.model.lower().endswith("nmos")]
        if len(drains) != 1:
            raise ResonanceError(f"{schematic.path}: {device} holds {len(drains)} switch devices, not one")
        net = drains[0]

        feeding = []
        for line in lines_file.entries:
            if line.kind != "line":
                continue
            nets = set()
            for terminal in line.terminals:
                found = schematic.resolve(terminal)
                nets |= {found} if isinstance(found, str) else {schematic.devices[index].nets[pin] for index, pin in found}
            if net.casefold() in {name.casefold() for name in nets}:
                if line.name.casefold() not in inserted:
                    raise ResonanceError(f"{lines_file.path}: line {line.name} has no inductor in the netlist")
                feeding += inserted[line.name.casefold()]
        if not feeding:
            raise ResonanceError(f"{lines_file.path}: no line reaches the {role} node {net}")
        nodes.append(ShuntNode(role, resonator, device, net, OFF_MODE[role], feeding[0][1],
                               tuple(name for name, _ in feeding), tuned))
    return nodes


def probed(netlist_text, nodes, cell=lines.CELL):
    """The netlist with a unit voltage copy of each node under a plain name, which ngspice's control reads."""
    probes = "\n".join(f"Eprobe_{node.role} probe_{node.role} 0 {node.probe} 0 1" for node in nodes)
    ends = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?^(\.ends\b)", netlist_text)
    if ends is None:
        raise ResonanceError(f"the netlist holds no .subckt {cell} with its .ends")
    return netlist_text[:ends.start(1)] + probes + "\n" + netlist_text[ends.start(1):]


def top_deck(netlist, nodes, corner, temp):
    bodies = [f"{instance}.{role.lower()}_body" for instance in INSTANCES.values() for role in BODY_ROLES]
    echoes, measures = [], []
    for instance in INSTANCES.values():
        echoes += [f'echo "body_{instance}_{role.lower()} = $&v({instance}.{role.lower()}_body)"' for role in BODY_ROLES]
    for node in nodes:
        instance = INSTANCES[node.mode]
        current = " + ".join(f"l.{instance}.{name.lower()}#branch" for name in node.inductors)
        measures += [f"let i_{node.role} = {current}",
                     f"let b_{node.role} = imag(i_{node.role} / v({instance}.probe_{node.role}))",
                     f"meas ac {node.role}_hz when b_{node.role}=0 rise=1"]
    values = {
        "HEADER":   ngspice.header(corner, temp).rstrip("\n"),
        "MODEL":    MODEL,
        "NETLIST":  Path(netlist).resolve(),
        "SUPPLY":   f"{corner.vdd:g}",
        "NODESET":  " ".join(f"v({body})=0" for body in bodies),
        "BODIES":   " ".join(bodies),
        "COUNT":    len(bodies),
        "ECHOES":   "\n".join(echoes),
        "POINTS":   TOP_SWEEP[0],
        "START":    f"{TOP_SWEEP[1]:g}",
        "STOP":     f"{TOP_SWEEP[2]:g}",
        "MEASURES": "\n".join(measures),
    }
    try:
        return ngspice.fill(TOP_BENCH, values)
    except ngspice.NgspiceError as error:
        raise ResonanceError(str(error)) from None


def top_points(limits, points=TOP_POINTS):
    """The corners of the limits file at which the shunt nodes are measured, as (corner, temp)."""
    found = []
    for name, temp in points:
        try:
            found.append((ngspice.point(limits, name, temp), temp))
        except ngspice.NgspiceError as error:
            raise ResonanceError(str(error)) from None
    return found


def run_top(netlist, nodes, corner, temp, folder, where):
    """{role: resonance in Hz} of the shunt nodes at one point, after the bodies are checked."""
    wanted = [f"{node.role}_hz" for node in nodes]
    try:
        figures = ngspice.run(top_deck(netlist, nodes, corner, temp), folder, wanted)
        wiring.check_operating_point((Path(folder) / ngspice.LOG_NAME).read_text(), where)
        for name, value in figures.items():
            if name.startswith("body_"):
                wiring.check_body(value, f"{where}, {name}")
    except (ngspice.NgspiceError, wiring.WiringError) as error:
        raise ResonanceError(f"{where}: {error}") from None
    return {node.role: figures[f"{node.role}_hz"] for node in nodes}


def study_top(sizing_path, extracted, lines_path, schematic_path, limits, runs, points=TOP_POINTS):
    """Resonance of each shunt node of the extracted switch, with its lines, at each point."""
    corners = top_points(limits, points)
    try:
        lines_file = lines.read(lines_path)
        schematic = lines.flatten(schematic_path, lines_file.cell)
        text = lines.insert(lines.read_text(extracted, "netlist"), lines_file, schematic, (), str(extracted))
    except lines.LinesError as error:
        raise ResonanceError(str(error)) from None
    nodes = shunt_nodes(sizing_path, schematic, lines_file, text)

    root, netlist = Path(runs) / lines_file.cell, Path(runs) / f"{lines_file.cell}_probed.spice"
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    netlist.write_text(probed(text, nodes, lines_file.cell))

    # One ngspice thread each, so the two points take two cores
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        done = []
        for corner, temp in corners:
            folder = root / f"{corner.name}_{temp:g}"
            where = f"{extracted} with {lines_path} at {corner.name} {temp:g} C in {folder}"
            done.append((corner, temp, pool.submit(run_top, netlist, nodes, corner, temp, folder, where)))
        found = [(corner, temp, future.result()) for corner, temp, future in done]

    rows = []
    for corner, temp, resonances in found:
        for node in nodes:
            value = resonances[node.role]
            rows.append({"role": node.role, "resonator": node.resonator, "device": node.device, "node": node.net,
                         "mode": node.mode, "corner": corner.name, "temp": temp,
                         "extracted_ghz": value / 1e9, "sizing_ghz": node.sizing_ghz,
                         "target_ghz": fit.FREQUENCY_HZ / 1e9,
                         "extracted_error_pct": (value / fit.FREQUENCY_HZ - 1) * 100})
    return rows


def off_target(rows, tolerance=TOLERANCE):
    """A line for each extracted shunt node that resonates further than the tolerance from its target."""
    misses = []
    for row in rows:
        try:
            name, corner, temp = row["resonator"], row["corner"], float(row["temp"])
            error = float(row["extracted_ghz"]) / float(row["target_ghz"]) - 1
        except (KeyError, TypeError, ValueError) as problem:
            raise ResonanceError(f"a shunt node row lacks or garbles {problem}: {row!r}") from None
        if not math.isfinite(error) or abs(error) > tolerance:
            misses.append(f"{name} resonates at {row['extracted_ghz']:.3f} GHz after extraction at {corner} {temp:g} C, "
                          f"{error * 100:+.2f} % from {row['target_ghz']:g} GHz (limit {tolerance * 100:g} %)")
    return misses


def top_table_text(rows):
    lines = [f"{'resonator':<12}{'node':<9}{'mode':<10}{'point':<10}{'sizing':>9}{'extracted':>11}{'error':>9}"]
    for row in rows:
        point = f"{row['corner']} {row['temp']:g} C"
        lines.append(f"{row['resonator']:<12}{row['node']:<9}{row['mode']:<10}{point:<10}{row['sizing_ghz']:>9.3f}"
                     f"{row['extracted_ghz']:>11.3f}{row['extracted_error_pct']:>8.2f}%")
    return "\n".join(lines)
