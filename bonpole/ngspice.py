# ============================================================================
# ngspice.py    one batch ngspice run and its printed figures
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from bonpole import tomlfile

KIT       = "ihp-sg13g2"
DECK_NAME = "deck.spice"
LOG_NAME  = "ngspice.log"
TIMEOUT_S = 600

# ngspice exits 0 after most errors inside .control and after dropping a bad
# instance line with a warning, so the output is searched as well.
ERROR_LINE = re.compile(
    r"\berror\b"
    r"|could not find a valid modelname"
    r"|timestep too small"
    r"|simulation\(s\) aborted"
    r"|iteration limit reached"
    r"|can't find model"
    r"|line, ignored",
    re.IGNORECASE,
)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]]*)\s*=\s*(.*?)\s*$")
MEAS_TAIL   = re.compile(r"(\s+[a-z]+=\s*\S+)+$", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corners of a limits file
# ----------------------------------------------------------------------------

PROCESSES = ("tt", "ss", "ff")
PASSIVES  = ("typ", "bcs", "wcs")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    res: str = "typ"
    cap: str = "typ"


def read_limits(path):
    """(corners, temperatures) of a locked limits file; temperatures from the rows' at tables."""
    path = Path(path)
    table = tomlfile.read(path, NgspiceError)

    corners = []
    for entry in table.get("corner", []):
        name, process, vdd = entry.get("name"), entry.get("process"), entry.get("vdd")
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        if not isinstance(name, str) or process not in PROCESSES or res not in PASSIVES or cap not in PASSIVES:
            raise NgspiceError(f"{path}: corner {name!r} needs a name, a process of {PROCESSES} and passives of {PASSIVES}")
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 0 < vdd < 5:
            raise NgspiceError(f"{path}: corner {name} has no usable vdd ({vdd!r})")
        corners.append(Corner(name, process, float(vdd), res, cap))
    if not corners:
        raise NgspiceError(f"{path}: no [[corner]] tables")

    temperatures = set()
    for row in table.get("spec", []):
        for temp in row.get("at", {}).get("temp", []):
            if isinstance(temp, bool) or not isinstance(temp, (int, float)):
                raise NgspiceError(f"{path}: row {row.get('name')!r} has a temperature {temp!r}")
            temperatures.add(temp)
    if not temperatures:
        raise NgspiceError(f"{path}: no row gives temperatures in its at table")
    return corners, sorted(temperatures)


def point(path, name, temp):
    """The corner of a limits file named, at a temperature that its rows judge."""
    corners, temperatures = read_limits(path)
    corner = next((corner for corner in corners if corner.name == name), None)
    if corner is None:
        raise NgspiceError(f"{path}: no corner {name} among {', '.join(corner.name for corner in corners)}")
    if temp not in temperatures:
        raise NgspiceError(f"{path}: no row is judged at {temp:g} C")
    return corner


def header(corner, temp):
    """Model and temperature lines of one corner, in the sections that signoff loads."""
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    return "\n".join([
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerRES.lib res_{corner.res}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".lib cornerDIO.lib dio_{diode}",
        f".temp {temp:g}",
        f".param vdd={corner.vdd:g}",
    ]) + "\n"


# ----------------------------------------------------------------------------
# Bench templates
# ----------------------------------------------------------------------------

def fill(path, values):
    """A bench template with every @KEY@ replaced; a mark missing or left over fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NgspiceError(f"{path}: cannot read ({error.strerror})") from None
    for key, value in values.items():
        mark = f"@{key}@"
        if mark not in text:
            raise NgspiceError(f"{path}: no {mark} to fill")
        text = text.replace(mark, str(value))
    left = re.search(r"@[A-Z0-9_]+@", text)
    if left:
        raise NgspiceError(f"{path}: {left.group()} is not filled")
    return text


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def read_deck(deck):
    if isinstance(deck, str) and "\n" in deck:
        return deck
    try:
        return Path(deck).read_text()
    except OSError as error:
        raise NgspiceError(f"cannot read deck {deck}: {error}") from error


def prepare(folder):
    if folder.exists() and any(folder.iterdir()):
        raise NgspiceError(f"run folder {folder} is not empty")
    folder.mkdir(parents=True, exist_ok=True)

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    kit_init = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = kit_init.read_text()
    except OSError as error:
        raise NgspiceError(f"cannot read {kit_init}: {error}") from error
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\nset rndseed=1\n")

    return dict(os.environ, PDK_ROOT=root, PDK=KIT, OMP_NUM_THREADS="1")


# ----------------------------------------------------------------------------
# Output checks
# ----------------------------------------------------------------------------

def parse_figures(output):
    figures = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(MEAS_TAIL.sub("", text))
        except ValueError:
            raise NgspiceError(f"figure line does not parse: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise NgspiceError(f"figure {name} is {text}")
        figures[name] = value
    return figures


def check_output(output, log):
    for line in output.splitlines():
        # Skip the echoed title, because a deck title may hold any word.
        if line.startswith("Circuit:"):
            continue
        if ERROR_LINE.search(line):
            raise NgspiceError(f"ngspice reported {line.strip()!r} (see {log})")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(deck, folder, wanted=()):
    folder = Path(folder)
    text = read_deck(deck)
    env = prepare(folder)
    (folder / DECK_NAME).write_text(text)

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise NgspiceError("ngspice is not on PATH")
    try:
        result = subprocess.run(
            [ngspice, "-b", DECK_NAME], cwd=folder, env=env, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, timeout=TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice ran past {TIMEOUT_S} s in {folder}") from None

    output = result.stdout + result.stderr
    log = folder / LOG_NAME
    log.write_text(output)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exit status {result.returncode} (see {log})")
    check_output(output, log)

    figures = parse_figures(output)
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise NgspiceError(f"figures not printed: {', '.join(missing)} (see {log})")
    return figures
