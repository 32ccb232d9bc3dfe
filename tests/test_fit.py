# ============================================================================
# test_fit.py    device fit lines, limits, fit files and the command
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from bonpole import fit, ngspice, sizes, tomlfile
from bonpole.cli import main

ROOT       = Path(__file__).resolve().parents[1]
CASES      = ROOT / "tests/cases/fit"
LIMITS     = ROOT / "signoff/tr_switch.limits.toml"
NETLISTS   = ROOT / "build/netlist"
OMEGA      = 2 * math.pi * fit.FREQUENCY_HZ
GATE_OMEGA = 2 * math.pi * fit.GATE_FREQUENCY_HZ
CELLS      = [sizes.SwitchFet(f"fit_w{width}", float(width), width // 2, sizes.Resistor(1e4, 0.5, 3.275), sizes.Resistor(1e4, 0.5, 3.275))
              for width in (16, 48, 96)]


def pi_figures(cells, body=0.0):
    """Printed figures of a made-up pi section: 660 ohm um on, 0.227 fF/um off, 0.17 fF/um + 0.6 fF per terminal,
    and a gate of 1.6 fF/um + 1.2 fF on and 0.9 fF/um + 1.2 fF off."""
    figures = {}
    for fet in cells:
        width = fet.width_um
        for state, slope in (("on", 1.6), ("off", 0.9)):
            name = fit.instance(fet.cell, state, fit.GATE)
            figures[f"body_{name}"] = body
            figures[f"{name}_ig_im"] = GATE_OMEGA * (slope * width + 1.2) * 1e-15
        for state in fit.STATES:
            series = width / 660.0 if state == "on" else 1j * OMEGA * 0.227e-15 * width
            drain = 1j * OMEGA * (0.17 * width + 0.6) * 1e-15
            source = 1j * OMEGA * (0.18 * width + 1.2) * 1e-15 + 40e-6
            y = {("d", "d"): drain + series, ("d", "s"): -series, ("s", "d"): -series, ("s", "s"): source + series}
            for drive in fit.DRIVES:
                name = fit.instance(fet.cell, state, drive)
                figures[f"body_{name}"] = body
                for port in fit.DRIVES:
                    figures[f"{name}_i{port}_re"] = y[drive, port].real
                    figures[f"{name}_i{port}_im"] = y[drive, port].imag
    return figures


def typical():
    return ngspice.Corner("tt", "tt", 1.2)


# ----------------------------------------------------------------------------
# Lines
# ----------------------------------------------------------------------------

def test_line_through_exact_points():
    line = fit.line([16, 48, 96], [0.227 * w - 0.1 for w in (16, 48, 96)])
    assert line.slope == pytest.approx(0.227) and line.fixed == pytest.approx(-0.1) and line.residual < 1e-12


def test_line_residual_is_largest_distance():
    # points (0, 0), (1, 3), (2, 0): the line is y = 1, so the middle point is 2 away
    assert fit.line([0, 1, 2], [0, 3, 0]).residual == pytest.approx(2.0)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]], ids=["rising", "falling"])
def test_line_does_not_depend_on_point_order(order):
    # points (16, 1), (48, 4), (96, 5): Sxy / Sxx = 154.667 / 3242.67 = 0.047697, fixed
    # 3.3333 - 0.047697 * 53.333 = 0.789474, largest distance 4 - 3.078947 = 0.921053 at 48 um
    x, y = [16, 48, 96], [1.0, 4.0, 5.0]
    line = fit.line([x[k] for k in order], [y[k] for k in order])
    assert line.slope == pytest.approx(0.047697, abs=1e-6) and line.fixed == pytest.approx(0.789474, abs=1e-6)
    assert line.residual == pytest.approx(0.921053, abs=1e-6)


@pytest.mark.parametrize("x, y", [([16, 48], [1, 2]), ([16, 16, 48], [1, 1, 2]), ([16, 48, 96], [1, float("nan"), 2])])
def test_line_refuses_too_few_or_bad_points(x, y):
    with pytest.raises(fit.FitError):
        fit.line(x, y)


# ----------------------------------------------------------------------------
# Y parameters to a pi section
# ----------------------------------------------------------------------------

def test_made_up_pi_section_is_recovered():
    point = fit.fit_lines(typical(), 27, CELLS, pi_figures(CELLS))
    assert point.ron.slope == pytest.approx(660.0) and abs(point.ron.fixed) < 1e-9
    assert point.coff.slope == pytest.approx(0.227) and abs(point.coff.fixed) < 1e-9
    assert point.cterm_on_d.slope == pytest.approx(0.17) and point.cterm_on_d.fixed == pytest.approx(0.6)
    assert point.cterm_off_s.slope == pytest.approx(0.18) and point.cterm_off_s.fixed == pytest.approx(1.2)
    assert point.gterm_on_s.fixed == pytest.approx(40.0) and abs(point.gterm_on_s.slope) < 1e-9
    assert point.cgate_on.slope == pytest.approx(1.6) and point.cgate_on.fixed == pytest.approx(1.2)
    assert point.cgate_off.slope == pytest.approx(0.9) and point.cgate_off.fixed == pytest.approx(1.2)


def test_device_at_one_width():
    # 660 ohm um at 60 um is 11 ohm; 0.227 fF/um at 60 um is 13.62 fF
    point = fit.fit_lines(typical(), 27, CELLS, pi_figures(CELLS))
    on, off = point.device(60.0, True, fit.FREQUENCY_HZ), point.device(60.0, False, fit.FREQUENCY_HZ)
    assert on.z == pytest.approx(11.0)
    assert (1 / off.z).imag / OMEGA == pytest.approx(13.62e-15, rel=1e-9, abs=0)
    assert on.ya.imag / OMEGA == pytest.approx((0.17 * 60 + 0.6) * 1e-15, rel=1e-9, abs=0)
    assert off.yb.real == pytest.approx(40e-6)


@pytest.mark.parametrize("name", ["body_fit_w48_off_s", "body_fit_w48_on_g"])
@pytest.mark.parametrize("body, passes", [(0.0499, True), (0.0501, False), (-0.0501, False)])
def test_body_limit(name, body, passes):
    figures = pi_figures(CELLS)
    figures[name] = body
    if passes:
        fit.fit_lines(typical(), 27, CELLS, figures)
    else:
        with pytest.raises(fit.FitError, match=f"{name} .* more than 50 mV"):
            fit.fit_lines(typical(), 27, CELLS, figures)


@pytest.mark.parametrize("name", ["body_fit_w16_on_d", "fit_w96_off_s_id_im", "body_fit_w96_off_g", "fit_w48_on_g_ig_im"])
def test_missing_figure_fails(name):
    figures = pi_figures(CELLS)
    del figures[name]
    with pytest.raises(fit.FitError, match=f"{name.removesuffix('_im')} was not printed"):
        fit.fit_lines(typical(), 27, CELLS, figures)


def test_deck_holds_every_body():
    text = fit.deck(typical(), 27, CELLS, ["a.spice"])
    assert text.count("=0") == 18 and ".nodeset v(xfit_w16_on_d.body)=0" in text and "v(xfit_w96_off_g.body)=0" in text
    assert "VGfit_w96_on_s g_fit_w96_on_s 0 1.2\n" in text and "VGfit_w96_off_s g_fit_w96_off_s 0 0\n" in text


def test_deck_drives_the_gate_placements():
    lines = fit.deck(typical(), 27, CELLS, ["a.spice"]).splitlines()
    assert "VGfit_w48_on_g g_fit_w48_on_g 0 dc 1.2 ac 1" in lines and "VGfit_w48_off_g g_fit_w48_off_g 0 dc 0 ac 1" in lines
    assert "VDfit_w48_on_g d_fit_w48_on_g 0 dc 0 ac 0" in lines and "VSfit_w48_on_g s_fit_w48_on_g 0 dc 0 ac 0" in lines
    assert [line for line in lines if line.startswith("ac ")] == ["ac lin 1 3.9e+10 3.9e+10", "ac lin 1 1e+06 1e+06"]


def test_cells_must_share_resistors():
    other = sizes.SwitchFet("fit_w32", 32.0, 16, sizes.Resistor(2e4, 0.5, 6.6), sizes.Resistor(1e4, 0.5, 3.275))
    with pytest.raises(fit.FitError, match="share"):
        fit.check_cells(CELLS[:2] + [other])


def test_two_cells_are_too_few():
    with pytest.raises(fit.FitError, match="three widths"):
        fit.check_cells(CELLS[:2])


# ----------------------------------------------------------------------------
# Limits and corner headers
# ----------------------------------------------------------------------------

def test_limits_give_corners_and_temperatures():
    corners, temperatures = ngspice.read_limits(LIMITS)
    assert [corner.name for corner in corners] == ["tt", "ss", "ff"]
    assert temperatures == [-40, 27, 125]
    assert corners[1] == ngspice.Corner("ss", "ss", 1.08, "wcs", "wcs")


def test_slow_header():
    text = ngspice.header(ngspice.Corner("ss", "ss", 1.08, "wcs", "wcs"), 125)
    for line in ("mos_ss", "res_wcs", "cap_wcs", "dio_ss", ".temp 125", ".param vdd=1.08"):
        assert line in text


@pytest.mark.parametrize("case, message", [
    ("no_temperatures.toml", "no row gives temperatures"),
    ("bad_process.toml",     "process"),
    ("no_vdd.toml",          "no usable vdd"),
    ("garbled.toml",         "not a TOML"),
    ("absent.toml",          "cannot read"),
])
def test_bad_limits_fail(case, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.read_limits(CASES / case)


# ----------------------------------------------------------------------------
# fit.toml
# ----------------------------------------------------------------------------

def test_fit_file_round_trip(tmp_path):
    point = fit.fit_lines(typical(), 27, CELLS, pi_figures(CELLS))
    fit.write(tmp_path / "fit.toml", CELLS, [point], "limits.toml")
    text = (tmp_path / "fit.toml").read_text()
    assert text.startswith("# fit.toml    generated by bonpole fit")
    assert "\ncgate_on    = {slope = 1.6, fixed = 1.2," in text and "\ncgate_off   = {slope = 0.9, fixed = 1.2," in text
    again = fit.read(tmp_path / "fit.toml")["tt", 27]
    assert again.ron.slope == pytest.approx(point.ron.slope, rel=1e-6)
    assert again.cterm_off_d.fixed == pytest.approx(point.cterm_off_d.fixed, rel=1e-6)
    assert again.cgate_on.slope == pytest.approx(1.6, rel=1e-6) and again.cgate_off.fixed == pytest.approx(1.2, rel=1e-6)


def test_committed_fit_holds_every_point():
    corners, temperatures = ngspice.read_limits(LIMITS)
    points = fit.read(ROOT / "designs/tr_switch/fit.toml")
    assert set(points) == {(corner.name, temp) for corner in corners for temp in temperatures}


@pytest.mark.parametrize("case, message", [
    ("fit_garbled.toml",       "not a TOML"),
    ("fit_missing_line.toml",  "lacks or garbles"),
    ("fit_missing_cgate.toml", "lacks or garbles 'cgate_on'"),
    ("fit_nan.toml",           "lacks or garbles"),
    ("fit_empty.toml",         "no fitted point"),
    ("absent.toml",            "cannot read"),
])
def test_bad_fit_file_fails(case, message):
    with pytest.raises(fit.FitError, match=message):
        fit.read(CASES / case)


def test_writer_refuses_nan(tmp_path):
    with pytest.raises(tomlfile.TomlError):
        tomlfile.write(tmp_path / "x.toml", {"a": float("nan")}, "# x")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_fails_on_missing_netlist(tmp_path, capsys):
    sizes_files = [str(ROOT / f"designs/tr_switch/fit/fit_w{width}.toml") for width in (16, 48, 96)]
    status = main(["fit", *sizes_files, "--limits", str(LIMITS), "--netlists", str(tmp_path / "none"),
                   "--runs", str(tmp_path / "runs"), "--output", str(tmp_path / "fit.toml")])
    assert status == 1
    assert "fit_w16.spice is missing" in capsys.readouterr().err
    assert not (tmp_path / "fit.toml").exists()


def test_fitted_values_are_physical():
    for point in fit.read(ROOT / "designs/tr_switch/fit.toml").values():
        assert 300 < point.ron.slope < 1500 and 0.1 < point.coff.slope < 0.4
        assert np.all(point.cterm_off_d.slope > 0)
        assert 0.3 < point.cgate_off.slope < point.cgate_on.slope < 3


def test_fitted_cells_share_the_drawn_resistors():
    fitted = fit.read_cells(sorted((ROOT / "designs/tr_switch/fit").glob("fit_w*.toml")))
    for path in sorted((ROOT / "designs/tr_switch/cells").glob("*.toml")):
        drawn = sizes.read_switch_fet(path)
        assert (drawn.finger_um, drawn.gate.ohms, drawn.body.ohms) == (fitted[0].finger_um, fitted[0].gate.ohms, fitted[0].body.ohms), \
            f"{path.name} differs from the fitted cells in finger width or resistors, so the fit does not describe it"


# ----------------------------------------------------------------------------
# Gate capacitance against a gate step
# ----------------------------------------------------------------------------
# The 60 um device is stepped by 10 mV at its G port and the charge delivered
# in the window after the step gives the gate capacitance. The window is 300 ns,
# far longer than the 1 ns of the gate resistor, because a slow part of the
# gate current has not settled at 100 ns. The tunnel current of the gate (about
# 2 nA at 1.2 V) is read at the end of the window and taken off the charge.

STEP_V    = 0.01
START_S   = 1e-9
EDGE_S    = 10e-12
WINDOW_S  = 300e-9
GATE_PART = 0.05


def netlist(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make first")
    return path


def limits_corner():
    corners, _ = ngspice.read_limits(LIMITS)
    return next(corner for corner in corners if corner.name == "tt")


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    """The fit at tt and 27 C, made afresh from the code under test."""
    cells = fit.read_cells(sorted((ROOT / "designs/tr_switch/fit").glob("fit_w*.toml")))
    netlists = [netlist(fet.cell) for fet in cells]
    return fit.fit_point(limits_corner(), 27, cells, netlists, tmp_path_factory.mktemp("fit"))


def stepped_gate_capacitance(corner, on, folder):
    """Gate capacitance of switch_fet_w60 in fF from the charge of a gate step."""
    gate = corner.vdd if on else 0.0
    text = ngspice.fill(CASES / "gate_charge.spice", {
        "HEADER":  ngspice.header(corner, 27),
        "NETLIST": netlist("switch_fet_w60"),
        "CELL":    "switch_fet_w60",
        "SUPPLY":  f"{corner.vdd:g}",
        "GATE":    f"{gate:g}",
        "TOP":     f"{gate + STEP_V:g}",
        "START":   f"{START_S:g}",
        "EDGE":    f"{START_S + EDGE_S:g}",
        "STOP":    f"{START_S + WINDOW_S:g}",
    })
    figures = ngspice.run(text, folder, wanted=("body_x1", "charge", "leak"))
    assert abs(figures["body_x1"]) < fit.BODY_LIMIT_V, f"body_x1 is {figures['body_x1']} V, the well took a false operating point"
    return (figures["charge"] - figures["leak"] * WINDOW_S) / STEP_V * 1e15


@pytest.mark.parametrize("on", [True, False], ids=["on", "off"])
def test_gate_capacitance_against_gate_step(fitted, tmp_path, on):
    stepped = stepped_gate_capacitance(limits_corner(), on, tmp_path)
    predicted = (fitted.cgate_on if on else fitted.cgate_off).at(60.0)
    assert abs(predicted / stepped - 1) < GATE_PART, \
        f"fitted gate capacitance at 60 um {'on' if on else 'off'} is {predicted:.4g} fF, the gate step gives {stepped:.4g} fF"
