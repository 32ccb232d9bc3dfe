# ============================================================================
# test_crosscheck.py    fitted devices against ngspice S parameters
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from bonpole import fit, ngspice, twoport

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests/cases/crosscheck"
NETLISTS = ROOT / "build/netlist"
FIT_TOML = ROOT / "designs/tr_switch/fit.toml"
LIMITS   = ROOT / "signoff/tr_switch.limits.toml"

FREQUENCIES = np.linspace(37e9, 41e9, 9)
CENTRE      = 4
TEMP        = 27
LOSS_DB     = 0.5
PART        = 0.05


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def typical():
    corners, _ = ngspice.read_limits(LIMITS)
    return next(corner for corner in corners if corner.name == "tt")


def netlist(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make first")
    return path


def sp_print(ports=2):
    lines = ["let k = 0", f"while k < {len(FREQUENCIES)}"]
    for row in range(1, ports + 1):
        for column in range(1, ports + 1):
            for part in ("re", "im"):
                function = "real" if part == "re" else "imag"
                lines += [f"  let part = {function}(S_{row}_{column})", "  let value = part[k]",
                          f'  echo "s{row}{column}_{part}_$&k = $&value"']
    return "\n".join(lines + ["  let k = k + 1", "end"])


def s_matrix(figures):
    """(frequency, 2, 2) S matrix of printed figures."""
    s = np.zeros((len(FREQUENCIES), 2, 2), dtype=complex)
    for k in range(len(FREQUENCIES)):
        for row in range(2):
            for column in range(2):
                name = f"s{row + 1}{column + 1}"
                s[k, row, column] = figures[f"{name}_re_{k}"] + 1j * figures[f"{name}_im_{k}"]
    return s


def simulate(template, replacements, folder):
    corner = typical()
    text = (CASES / template).read_text()
    replacements = dict(replacements, HEADER=ngspice.header(corner, TEMP), SUPPLY=f"{corner.vdd:g}", SP_PRINT=sp_print())
    for key in sorted(replacements, key=len, reverse=True):
        text = text.replace(key, str(replacements[key]))
    figures = ngspice.run(text, folder)
    for name, value in figures.items():
        if name.startswith("body_"):
            assert abs(value) < fit.BODY_LIMIT_V, f"{name} is {value} V, the well took a false operating point"
    return s_matrix(figures)


def gate(on):
    return f"{typical().vdd:g}" if on else "0"


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    """The fit at tt and 27 C, made afresh from the code under test."""
    cells = fit.read_cells(sorted((ROOT / "designs/tr_switch/fit").glob("fit_w*.toml")))
    netlists = [netlist(fet.cell) for fet in cells]
    return fit.fit_point(typical(), TEMP, cells, netlists, tmp_path_factory.mktemp("fit"))


def y_from_s(s):
    """Y parameters of a two-port between 50 ohm ports."""
    unit = np.eye(2)
    return np.linalg.solve((unit + s).transpose(0, 2, 1), (unit - s).transpose(0, 2, 1)).transpose(0, 2, 1) / twoport.Z0


# ----------------------------------------------------------------------------
# Committed fit
# ----------------------------------------------------------------------------

def test_committed_fit_is_current(fitted):
    committed = fit.read(FIT_TOML)[typical().name, TEMP]
    for key in fit.LINE_KEYS:
        fresh, stored = getattr(fitted, key), getattr(committed, key)
        for part in ("slope", "fixed"):
            assert getattr(stored, part) == pytest.approx(getattr(fresh, part), rel=1e-5, abs=1e-6), \
                f"designs/tr_switch/fit.toml is stale: {key} {part} is {getattr(stored, part)}, the fit gives {getattr(fresh, part)}"


# ----------------------------------------------------------------------------
# One device
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, width", [("switch_fet_w20", 20.0), ("switch_fet_w60", 60.0)])
@pytest.mark.parametrize("on", [True, False], ids=["on", "off"])
def test_device_against_ngspice(fitted, tmp_path, cell, width, on):
    s = simulate("device_sp.spice", {"NETLIST": netlist(cell), "CELL": cell, "GATE": gate(on)}, tmp_path)
    y = y_from_s(s)[CENTRE]
    omega = 2 * math.pi * FREQUENCIES[CENTRE]
    model = fitted.device(width, on, FREQUENCIES)

    if on:
        parts = {"Ron": ((-1 / y[0, 1]).real, model.z[CENTRE].real)}
    else:
        parts = {"Coff": ((-y[0, 1]).imag / omega, (1 / model.z[CENTRE]).imag / omega)}
    parts["drain terminal capacitance"] = ((y[0, 0] + y[0, 1]).imag / omega, model.ya[CENTRE].imag / omega)
    parts["source terminal capacitance"] = ((y[1, 1] + y[1, 0]).imag / omega, model.yb[CENTRE].imag / omega)
    for name, (simulated, predicted) in parts.items():
        assert abs(predicted / simulated - 1) < PART, \
            f"fitted {name} of {cell} differs from ngspice by more than 5 %: {predicted:.4g} against {simulated:.4g}"

    tool = twoport.loss_db(twoport.s_from_abcd(model.abcd())[:, 1, 0])
    spice = twoport.loss_db(s[:, 1, 0])
    error = np.max(np.abs(tool - spice))
    assert error < LOSS_DB, f"{cell} {'on' if on else 'off'}: tool differs from ngspice by {error:.3f} dB in |S21|"


# ----------------------------------------------------------------------------
# One receive stage
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("series_on", [False, True], ids=["isolating", "passing"])
def test_receive_stage_against_ngspice(fitted, tmp_path, series_on):
    series, shunt = ("switch_fet_w60", 60.0), ("switch_fet_w20", 20.0)
    s = simulate("stage_sp.spice", {
        "SERIES_NETLIST": netlist(series[0]), "SHUNT_NETLIST": netlist(shunt[0]),
        "SERIES_CELL": series[0], "SHUNT_CELL": shunt[0],
        "SERIES_GATE": gate(series_on), "SHUNT_GATE": gate(not series_on),
    }, tmp_path)

    stage = [fitted.device(series[1], series_on, FREQUENCIES),
             twoport.ShuntPath((fitted.device(shunt[1], not series_on, FREQUENCIES),))]
    tool = twoport.loss_db(twoport.s_from_abcd(twoport.cascade(stage))[:, 1, 0])
    spice = twoport.loss_db(s[:, 1, 0])
    error = np.max(np.abs(tool - spice))
    assert error < LOSS_DB, \
        f"receive stage {'passing' if series_on else 'isolating'}: tool differs from ngspice by {error:.3f} dB in |S21|"
