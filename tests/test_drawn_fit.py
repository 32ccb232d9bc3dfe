# ============================================================================
# test_drawn_fit.py    five-port device fit at pre_layout=0
# ============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bonpole import drawn_fit, fit, ngspice, sizes, twoport
from bonpole.cli import main
from bonpole.drawn_fit import DrawnFitError
from bonpole.fit import Line

ROOT       = Path(__file__).resolve().parents[1]
CASES      = ROOT / "tests/cases/drawn_fit"
CROSSCHECK = ROOT / "tests/cases/crosscheck"
NETLISTS   = ROOT / "build/netlist"
LIMITS     = ROOT / "signoff/tr_switch.limits.toml"
FIT_TOML   = ROOT / "designs/tr_switch/fit.toml"
DRAWN_TOML = ROOT / "designs/tr_switch/fit_drawn.toml"
OMEGA      = 2 * math.pi * drawn_fit.FREQUENCY_HZ
CELLS      = [sizes.SwitchFet(f"fit_w{width}", float(width), width // 2, sizes.Resistor(1e4, 0.5, 3.275), sizes.Resistor(1e4, 0.5, 3.275))
              for width in (16, 48, 96)]

FREQUENCIES = np.linspace(37e9, 41e9, 9)
CENTRE      = 4
TEMP        = 27
LOSS_DB     = 0.5
PART        = 0.05
LEAST_C_F   = 1e-15
LEAST_SEEN  = 6
PORT_COUNT  = len(drawn_fit.PORTS)

# Made-up on-state drain to source line, slope in ohm um and fixed part in ohm
MADE_UP_ON_DS = {"r_on_ds": (661.0, 0.0), "x_on_ds": (9.0, 0.0)}

# Made-up branch lines: capacitance slope and fixed part in fF/um and fF,
# conductance slope and fixed part in uS/um and uS
MADE_UP_BRANCHES = {
    "on": {
        "dr": (0.010,  0.020,  -0.0010, -0.20),
        "db": (0.250,  0.030,  -0.0170, -0.013),
        "dg": (0.540,  0.400,   3.50,    5.30),
        "sr": (0.012,  0.025,  -0.0012, -0.25),
        "sb": (0.251,  0.720,  -0.0180, -0.014),
        "sg": (0.530,  0.410,   3.40,    5.20),
        "rb": (1.860,  35.6,    0.0020,  0.0060),
        "rg": (0.003,  0.010,   0.0005,  0.0020),
        "bg": (0.0054, 0.020,   0.0350,  0.026),
        "d0": (1e-4,   0.110,   0.0500,  0.30),
        "s0": (5e-5,   0.120,   0.0400,  0.35),
        "r0": (0.294,  19.3,   -0.0700,  4.0),
        "b0": (2e-4,   0.203,   0.0010,  91.9),
        "g0": (3e-4,   0.204,   0.0020,  92.0),
    },
    "off": {
        "ds": (0.003,  0.010,  -0.0136, -1.40),
        "dr": (0.011,  0.021,  -0.0011, -0.21),
        "db": (0.225,  0.032,  -0.105,  -0.149),
        "dg": (0.282,  0.398,   1.06,    2.97),
        "sr": (0.013,  0.026,  -0.0013, -0.26),
        "sb": (0.226,  0.719,  -0.106,  -0.150),
        "sg": (0.283,  0.399,   1.07,    2.98),
        "rb": (1.861,  35.7,    0.0021,  0.0061),
        "rg": (0.004,  0.011,   0.0006,  0.0021),
        "bg": (0.062,  0.021,   0.234,   0.297),
        "d0": (6e-5,   0.108,   0.0600,  0.31),
        "s0": (4e-5,   0.110,   0.0500,  0.36),
        "r0": (0.295,  19.4,   -0.0710,  4.1),
        "b0": (2.1e-4, 0.205,   0.0011,  91.8),
        "g0": (3.1e-4, 0.206,   0.0021,  91.7),
    },
}


def made_up_lines():
    """{line key: (slope, fixed)} of the made-up five-port."""
    lines = dict(MADE_UP_ON_DS)
    for state, rows in MADE_UP_BRANCHES.items():
        for name, (c_slope, c_fixed, g_slope, g_fixed) in rows.items():
            lines[f"c_{state}_{name}"] = (c_slope, c_fixed)
            lines[f"g_{state}_{name}"] = (g_slope, g_fixed)
    return lines


MADE_UP = made_up_lines()


def made_up_branches(width, state):
    found = {}
    for name in drawn_fit.BRANCHES:
        if state == "on" and name == "ds":
            r, x = (slope / width + fixed for slope, fixed in (MADE_UP["r_on_ds"], MADE_UP["x_on_ds"]))
            found[name] = 1 / (r + 1j * x)
        else:
            c, g = (slope * width + fixed for slope, fixed in (MADE_UP[f"c_{state}_{name}"], MADE_UP[f"g_{state}_{name}"]))
            found[name] = g * 1e-6 + 1j * OMEGA * c * 1e-15
    return found


def stamped(found):
    """Y matrix in port order d, s, r, b, g, each branch stamped in on its own."""
    index = {port: number for number, port in enumerate("dsrbg")}
    y = np.zeros((5, 5), dtype=complex)
    for name, value in found.items():
        first = index[name[0]]
        y[first, first] += value
        if name[1] != "0":
            second = index[name[1]]
            y[second, second] += value
            y[first, second] -= value
            y[second, first] -= value
    return y


def made_up_figures(cells, body=0.0):
    """Printed figures of the made-up five-port."""
    figures = {}
    for fet in cells:
        for state in drawn_fit.STATES:
            y = stamped(made_up_branches(fet.width_um, state))
            for column, drive in enumerate(drawn_fit.PORTS):
                name = fit.instance(fet.cell, state, drive)
                figures[f"body_{name}"] = body
                for row, port in enumerate(drawn_fit.PORTS):
                    figures[f"{name}_i{port}_re"] = y[row, column].real
                    figures[f"{name}_i{port}_im"] = y[row, column].imag
    return figures


def typical():
    corners, _ = ngspice.read_limits(LIMITS)
    return next(corner for corner in corners if corner.name == "tt")


def made_up_point():
    return drawn_fit.fit_lines(ngspice.Corner("tt", "tt", 1.2), TEMP, CELLS, made_up_figures(CELLS))


def conductance_point(conductance_ms, on_ohm=10.0):
    """A point whose branches are the conductances given in mS, the same on and off, every other line zero."""
    lines = {key: Line(0.0, 0.0, 0.0) for key in drawn_fit.LINE_KEYS}
    lines["r_on_ds"] = Line(0.0, on_ohm, 0.0)
    for name, value in conductance_ms.items():
        for state in drawn_fit.STATES:
            if not (state == "on" and name == "ds"):
                lines[f"g_{state}_{name}"] = Line(0.0, value * 1e3, 0.0)
    return drawn_fit.RingPoint("tt", TEMP, 1.2, lines)


def netlist(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make first")
    return path


def pi_admittance(pi):
    """(frequency, 2, 2) Y matrix of a twoport.Pi, from its ABCD matrix."""
    abcd = pi.abcd()
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return np.stack([np.stack([d / b, -(a * d - b * c) / b], -1), np.stack([-1 / b, a / b], -1)], -2)


# ----------------------------------------------------------------------------
# Branches
# ----------------------------------------------------------------------------

def test_made_up_five_port_is_recovered():
    point = made_up_point()
    assert set(point.lines) == set(MADE_UP) and len(MADE_UP) == 60
    for key, (slope, fixed) in MADE_UP.items():
        line = point.lines[key]
        assert line.slope == pytest.approx(slope, rel=1e-9, abs=1e-12), key
        assert line.fixed == pytest.approx(fixed, rel=1e-9, abs=1e-9), key
        assert line.residual < 1e-9, key


def test_branches_take_the_reciprocal_mean_and_row_sums():
    # ds is 1 and 3 mS, bg 0.1 and 0.3 mS, so the branches are 2 and 0.2 mS
    y = np.array([
        [ 4.1, -1.0,  -0.5,  -1.0, -1.5],
        [-3.0,  5.95, -0.25, -1.0, -1.5],
        [-0.5, -0.25,  7.75, -4.0,  0.0],
        [-1.0, -1.0,  -4.0,   6.2, -0.1],
        [-1.5, -1.5,   0.0,  -0.3,  3.4],
    ]) * 1e-3
    expected = {"ds": 2.0, "dr": 0.5, "db": 1.0, "dg": 1.5, "sr": 0.25, "sb": 1.0, "sg": 1.5, "rb": 4.0, "rg": 0.0,
                "bg": 0.2, "d0": 0.1, "s0": 0.2, "r0": 3.0, "b0": 0.1, "g0": 0.1}
    found = drawn_fit.branches(y)
    assert set(found) == set(drawn_fit.BRANCHES) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value * 1e-3, abs=1e-15), name


def test_matrix_takes_back_the_branches():
    found = made_up_branches(60.0, "off")
    assert np.allclose(drawn_fit.matrix(found), stamped(found), rtol=1e-12, atol=0)
    again = drawn_fit.branches(drawn_fit.matrix(found))
    for name in drawn_fit.BRANCHES:
        assert again[name] == pytest.approx(found[name], rel=1e-12), name


def test_matrix_without_a_branch_fails():
    found = made_up_branches(60.0, "off")
    del found["bg"]
    with pytest.raises(DrawnFitError, match="no branch bg"):
        drawn_fit.matrix(found)


def test_default_admittance_is_the_whole_five_port():
    point = made_up_point()
    five = point.admittance(60.0, False, FREQUENCIES)
    assert five.shape == (len(FREQUENCIES), 5, 5)
    assert np.allclose(five[CENTRE], stamped(made_up_branches(60.0, "off")), rtol=1e-9, atol=0)


def test_ports_left_out_float():
    # the chain d-b-g-s of three 3 mS branches adds 1 mS between d and s
    point = conductance_point({"ds": 1.0, "db": 3.0, "bg": 3.0, "sg": 3.0, "dr": 0.5, "r0": 2.0})
    three = point.admittance(60.0, False, FREQUENCIES, ("d", "s", "r"))
    hand = np.array([[2.5, -2.0, -0.5], [-2.0, 2.0, 0.0], [-0.5, 0.0, 2.5]]) * 1e-3
    assert three.shape == (len(FREQUENCIES), 3, 3)
    assert np.allclose(three, hand, rtol=1e-12, atol=1e-15)

    # s, b and g hang on d alone, so they add nothing at r and d
    two = point.admittance(60.0, False, FREQUENCIES, ("r", "d"))
    assert np.allclose(two, np.array([[2.5, -0.5], [-0.5, 0.5]]) * 1e-3, rtol=1e-12, atol=1e-15)

    grounded = point.admittance(60.0, False, FREQUENCIES)[:, :3, :3]
    assert grounded[CENTRE, 0, 0] == pytest.approx(4.5e-3)


@pytest.mark.parametrize("ports", [("d", "x"), ("d", "d", "s"), ()])
def test_unknown_ports_fail(ports):
    with pytest.raises(DrawnFitError, match="are not distinct ports"):
        conductance_point({"ds": 1.0}).admittance(60.0, False, FREQUENCIES, ports)


@pytest.mark.parametrize("on, channel_ms", [(True, 100.0), (False, 1.0)], ids=["on", "off"])
def test_pi_grounds_the_ring_and_floats_body_and_gate(on, channel_ms):
    # b joins d and s by 2 mS each, adding 1 mS from d to s; g joins d by
    # 1 mS and the grounded r by 3 mS, adding 0.75 mS at the drain
    point = conductance_point({"ds": 1.0, "d0": 0.3, "s0": 0.4, "dr": 0.5, "sr": 0.6, "db": 2.0, "sb": 2.0, "dg": 1.0, "rg": 3.0})
    pi = point.pi(60.0, on, FREQUENCIES)
    assert pi.z[CENTRE] == pytest.approx(1 / ((channel_ms + 1.0) * 1e-3), rel=1e-12)
    assert pi.ya[CENTRE] == pytest.approx(1.55e-3, rel=1e-12)
    assert pi.yb[CENTRE] == pytest.approx(1.0e-3, rel=1e-12)


@pytest.mark.parametrize("on", [True, False], ids=["on", "off"])
def test_pi_matches_the_reduced_matrix(on):
    point = made_up_point()
    three = point.admittance(60.0, on, FREQUENCIES, ("d", "s", "r"))
    assert np.allclose(pi_admittance(point.pi(60.0, on, FREQUENCIES)), three[:, :2, :2], rtol=1e-9, atol=0)


def test_capacitances_scale_with_frequency():
    point = made_up_point()
    once, twice = (point.branches(60.0, False, frequency) for frequency in (20e9, 40e9))
    for name in drawn_fit.BRANCHES:
        assert twice[name].real == pytest.approx(once[name].real) and twice[name].imag == pytest.approx(2 * once[name].imag)
    on_once, on_twice = (point.branches(60.0, True, frequency)["ds"] for frequency in (20e9, 40e9))
    assert on_twice == pytest.approx(on_once) and (1 / on_once).real == pytest.approx(661.0 / 60.0)


def test_point_without_a_line_fails():
    lines = {key: Line(0.0, 0.0, 0.0) for key in drawn_fit.LINE_KEYS if key != "c_off_bg"}
    with pytest.raises(DrawnFitError, match="has no line c_off_bg"):
        drawn_fit.RingPoint("tt", TEMP, 1.2, lines)


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["body_fit_w16_on_r", "fit_w96_off_s_ir_im", "fit_w48_on_g_ib_re", "fit_w16_off_b_ig_im"])
def test_missing_figure_fails(name):
    figures = made_up_figures(CELLS)
    del figures[name]
    with pytest.raises(DrawnFitError, match=f"{name.removesuffix('_im').removesuffix('_re')} was not printed"):
        drawn_fit.fit_lines(typical(), TEMP, CELLS, figures)


@pytest.mark.parametrize("name", ["body_fit_w48_off_b", "body_fit_w96_on_g"])
@pytest.mark.parametrize("body, passes", [(0.0499, True), (-0.0499, True), (0.0501, False), (-0.0501, False)])
def test_body_limit(name, body, passes):
    figures = made_up_figures(CELLS)
    figures[name] = body
    if passes:
        drawn_fit.fit_lines(typical(), TEMP, CELLS, figures)
    else:
        with pytest.raises(DrawnFitError, match=f"{name} .* more than 50 mV"):
            drawn_fit.fit_lines(typical(), TEMP, CELLS, figures)


def test_deck_drives_each_port_in_turn():
    lines = drawn_fit.deck(typical(), TEMP, CELLS, ["a.spice"]).splitlines()
    placed = "fit_w48_off_r"
    assert (f"X{placed} d_{placed} s_{placed} c_{placed} r_{placed} 0 g_{placed} b_{placed} fit_w48") in lines
    assert "VRfit_w48_off_r r_fit_w48_off_r 0 dc 1.2 ac 1" in lines and "VRfit_w48_off_d r_fit_w48_off_d 0 dc 1.2 ac 0" in lines
    assert "VDfit_w48_off_r d_fit_w48_off_r 0 dc 0 ac 0" in lines and "VSfit_w16_on_s s_fit_w16_on_s 0 dc 0 ac 1" in lines
    assert "VBfit_w48_off_b b_fit_w48_off_b 0 dc 0 ac 1" in lines and "VBfit_w48_on_g b_fit_w48_on_g 0 dc 0 ac 0" in lines
    assert "VGfit_w96_on_g g_fit_w96_on_g 0 dc 1.2 ac 1" in lines and "VGfit_w96_off_g g_fit_w96_off_g 0 dc 0 ac 1" in lines
    assert "VGfit_w96_on_d g_fit_w96_on_d 0 dc 1.2 ac 0" in lines
    assert "VCfit_w96_on_r c_fit_w96_on_r 0 1.2" in lines and "VCfit_w96_off_r c_fit_w96_off_r 0 0" in lines
    assert sum(line.startswith("X") for line in lines) == 30 and sum(line.endswith(" ac 1") for line in lines) == 30
    assert 'echo "body_fit_w16_on_d = $&v(b_fit_w16_on_d)"' in lines
    assert [line for line in lines if line.startswith("ac ")] == ["ac lin 1 3.9e+10 3.9e+10"]


# ----------------------------------------------------------------------------
# Netlists at pre_layout=0
# ----------------------------------------------------------------------------

def test_device_line_takes_pre_layout_and_the_cell_its_nets(tmp_path):
    copy = drawn_fit.layout_copy(CASES / "device.spice", tmp_path)
    text = copy.read_text()
    assert copy == tmp_path / "device.spice" and text.count("pre_layout") == 1
    assert ".subckt cell D S G VDD VSS gate body\n" in text
    assert "XM1 D gate S body sg13_lv_nmos w=16u l=0.13u ng=8 m=1 pre_layout=0\n" in text
    assert "isolbox l=10.36u w=11.7u\n" in text


def test_continued_lines_take_their_words_on_their_last_line(tmp_path):
    text = drawn_fit.layout_copy(CASES / "continued.spice", tmp_path).read_text()
    assert "+ ng=8 m=1 pre_layout=0\n" in text and "XM2 D gate S body sg13_lv_nmos w=16u l=0.13u ng=8 m=1 pre_layout=0\n" in text
    assert text.count("pre_layout") == 2
    assert ".subckt cell D S G\n+ VDD VSS gate body\n" in text


@pytest.mark.parametrize("case, message", [
    ("no_device.spice",       "holds no sg13_lv_nmos"),
    ("named.spice",           "XM1 already names pre_layout"),
    ("named_continued.spice", "XM1 already names pre_layout"),
    ("absent.spice",          "cannot be read"),
    ("no_body.spice",         "cell has no internal net body"),
    ("no_gate.spice",         "cell has no internal net gate"),
    ("gate_port.spice",       "cell has gate as a port already"),
    ("body_port.spice",       "cell has body as a port already"),
    ("no_subckt.spice",       "holds 0 subcircuits, not one"),
    ("two_cells.spice",       "holds 2 subcircuits, not one"),
])
def test_bad_netlist_fails(tmp_path, case, message):
    with pytest.raises(DrawnFitError, match=message):
        drawn_fit.layout_copy(CASES / case, tmp_path)


def test_kit_model_takes_pre_layout():
    library = Path(os.environ["PDK_ROOT"]) / ngspice.KIT / "libs.tech/ngspice/models/sg13g2_moslv_mod.lib"
    lines = library.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", drawn_fit.MODEL])
    end = next(index for index in range(start + 1, len(lines)) if not lines[index].startswith("+"))
    assert re.search(r"\bpre_layout=1\b", " ".join(lines[start:end])), f"{drawn_fit.MODEL} in {library} takes no pre_layout"


# ----------------------------------------------------------------------------
# fit_drawn.toml
# ----------------------------------------------------------------------------

def test_file_round_trip(tmp_path):
    point = made_up_point()
    drawn_fit.write(tmp_path / "fit_drawn.toml", CELLS, [point], "limits.toml")
    text = (tmp_path / "fit_drawn.toml").read_text()
    assert text.startswith("# fit_drawn.toml    generated by bonpole fit-drawn from limits.toml")
    assert text.splitlines()[0].endswith("; do not edit") and "\npre_layout   = 0\n" in text
    assert '\nports        = ["d", "s", "r", "b", "g"]\n' in text
    again = drawn_fit.read(tmp_path / "fit_drawn.toml")["tt", TEMP]
    for key in drawn_fit.LINE_KEYS:
        for part in ("slope", "fixed"):
            assert getattr(again.lines[key], part) == pytest.approx(getattr(point.lines[key], part), rel=1e-6, abs=1e-12), key
    assert (again.corner, again.temp, again.vdd) == ("tt", TEMP, 1.2)


def test_good_case_reads():
    point = drawn_fit.read(CASES / "good.toml")["tt", TEMP]
    for key, (slope, fixed) in MADE_UP.items():
        assert (point.lines[key].slope, point.lines[key].fixed) == pytest.approx((slope, fixed)), key


# Each bad file is the good case with one edit: (pattern, replacement).
BAD_FILES = {
    "missing_line": ((r"^g_off_g0 .*\n", ""),                                     "lacks or garbles 'g_off_g0'"),
    "missing_part": ((r"(c_on_db\s*= \{slope = [^,]+), fixed = [^,]+", r"\1"),     "lacks or garbles 'fixed'"),
    "nan":          ((r"(c_off_ds\s*= \{slope = )[^,]+", r"\1nan"),               "lacks or garbles nan is no number"),
    "text_temp":    ((r"^temp(\s*)= 27$", r'temp\1= "27"'),                       "lacks or garbles '27' is no number"),
    "empty":        ((r"\n\[\[point\]\][\s\S]*", "\n"),                           "holds no fitted point"),
    "no_device":    ((r"\[device\][\s\S]*?\n\n", ""),                             "no device table at pre_layout=0"),
    "layout_1":     ((r"^pre_layout(\s*)= 0$", r"pre_layout\1= 1"),               "no device table at pre_layout=0"),
    "twice":        ((r"(\[\[point\]\][\s\S]*)", r"\1\n\1"),                      "tt at 27 C is given twice"),
    "three_ports":  ((r"^ports(\s*)= .*$", r'ports\1= ["d", "s", "r"]'),          re.escape("ports ['d', 's', 'r'], not")),
    "swapped":      ((r"^ports(\s*)= .*$", r'ports\1= ["d", "s", "r", "g", "b"]'), re.escape("ports ['d', 's', 'r', 'g', 'b'], not")),
    "no_ports":     ((r"^ports .*\n", ""),                                        "ports None, not"),
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_file_fails(tmp_path, case):
    (pattern, replacement), message = BAD_FILES[case]
    good = (CASES / "good.toml").read_text()
    text, count = re.subn(pattern, replacement, good, count=1, flags=re.MULTILINE)
    assert count == 1, f"the edit of {case} finds nothing in good.toml"
    (tmp_path / f"{case}.toml").write_text(text)
    with pytest.raises(DrawnFitError, match=message):
        drawn_fit.read(tmp_path / f"{case}.toml")


@pytest.mark.parametrize("case, message", [("garbled.toml", "not a TOML"), ("absent.toml", "cannot read")])
def test_unreadable_file_fails(case, message):
    with pytest.raises(DrawnFitError, match=message):
        drawn_fit.read(CASES / case)


def test_committed_file_holds_every_point():
    corners, temperatures = ngspice.read_limits(LIMITS)
    points = drawn_fit.read(DRAWN_TOML)
    assert set(points) == {(corner.name, temp) for corner in corners for temp in temperatures}
    assert DRAWN_TOML.read_text().startswith("# fit_drawn.toml    generated by bonpole fit-drawn from ")


def test_command_fails_on_missing_netlist(tmp_path, capsys):
    size_files = [str(ROOT / f"designs/tr_switch/fit/fit_w{width}.toml") for width in (16, 48, 96)]
    status = main(["fit-drawn", *size_files, "--limits", str(LIMITS), "--netlists", str(tmp_path / "none"),
                   "--runs", str(tmp_path / "runs"), "--output", str(tmp_path / "fit_drawn.toml")])
    assert status == 1
    assert "fit_w16.spice is missing" in capsys.readouterr().err
    assert not (tmp_path / "fit_drawn.toml").exists()


# ----------------------------------------------------------------------------
# Committed fit against a fresh one
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    """The five-port fit at tt and 27 C, made afresh from the code under test."""
    cells = fit.read_cells(sorted((ROOT / "designs/tr_switch/fit").glob("fit_w*.toml")))
    netlists = [netlist(fet.cell) for fet in cells]
    return drawn_fit.fit_point(typical(), TEMP, cells, netlists, tmp_path_factory.mktemp("fit_drawn"))


def committed_copy(folder):
    """The fit_drawn.toml of the commit, which make may have rewritten in the tree before the tests run."""
    done = subprocess.run(["git", "-C", str(ROOT), "show", f"HEAD:{DRAWN_TOML.relative_to(ROOT)}"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"git cannot show the committed {DRAWN_TOML.name}: {done.stderr.strip()}")
    path = Path(folder) / DRAWN_TOML.name
    path.write_text(done.stdout)
    return path


@pytest.mark.parametrize("which", ["tree", "commit"])
def test_committed_file_is_current(fitted, tmp_path, which):
    source = DRAWN_TOML if which == "tree" else committed_copy(tmp_path)
    committed = drawn_fit.read(source)[typical().name, TEMP]
    for key in drawn_fit.LINE_KEYS:
        fresh, stored = fitted.lines[key], committed.lines[key]
        for part in ("slope", "fixed"):
            assert getattr(stored, part) == pytest.approx(getattr(fresh, part), rel=1e-5, abs=1e-6), \
                f"designs/tr_switch/fit_drawn.toml is stale: {key} {part} is {getattr(stored, part)}, the fit gives {getattr(fresh, part)}"


# ----------------------------------------------------------------------------
# Five-port against ngspice S parameters
# ----------------------------------------------------------------------------
# Ports in the order d, s, r, b, g, each of 50 ohm. The cross-check copy of
# the cell brings out its gate and body nets as the fit's copies do.

def sp_print(ports=PORT_COUNT):
    lines = ["let k = 0", f"while k < {len(FREQUENCIES)}"]
    for row in range(1, ports + 1):
        for column in range(1, ports + 1):
            for part, function in (("re", "real"), ("im", "imag")):
                lines += [f"  let part = {function}(S_{row}_{column})", "  let value = part[k]",
                          f'  echo "s{row}{column}_{part}_$&k = $&value"']
    return "\n".join(lines + ["  let k = k + 1", "end"])


def simulated_s(cell, on, folder):
    """(frequency, 5, 5) S matrix of the cell at pre_layout=0."""
    corner = typical()
    copy = drawn_fit.layout_copy(netlist(cell), folder / "netlist")
    text = ngspice.fill(CROSSCHECK / "device_ring_sp.spice", {
        "HEADER":   ngspice.header(corner, TEMP),
        "NETLIST":  copy,
        "CELL":     cell,
        "SUPPLY":   f"{corner.vdd:g}",
        "GATE":     f"{corner.vdd:g}" if on else "0",
        "SP_PRINT": sp_print(),
    })
    figures = ngspice.run(text, folder / "run", wanted=("body_x1", "ring_x1"))
    assert abs(figures["body_x1"]) < fit.BODY_LIMIT_V, f"body_x1 is {figures['body_x1']} V, the well took a false operating point"
    assert abs(figures["ring_x1"] - corner.vdd) < 1e-3, f"the ring sits at {figures['ring_x1']} V, not at {corner.vdd:g} V"
    s = np.zeros((len(FREQUENCIES), PORT_COUNT, PORT_COUNT), dtype=complex)
    for k in range(len(FREQUENCIES)):
        for row in range(PORT_COUNT):
            for column in range(PORT_COUNT):
                name = f"s{row + 1}{column + 1}"
                s[k, row, column] = figures[f"{name}_re_{k}"] + 1j * figures[f"{name}_im_{k}"]
    return s


def y_from_s(s):
    unit = np.eye(s.shape[-1])
    return np.linalg.solve(unit + s, unit - s) / twoport.Z0


def s_from_y(y):
    unit = np.eye(y.shape[-1])
    return np.linalg.solve(unit + twoport.Z0 * y, unit - twoport.Z0 * y)


def drain_to_source(y):
    """(frequency, 2, 2) Y matrix of drain and source with the ring grounded, body and gate eliminated."""
    return drawn_fit.reduce(drawn_fit.pick(y, [0, 1, 3, 4]), [0, 1])


@pytest.mark.parametrize("on", [True, False], ids=["on", "off"])
def test_five_port_against_ngspice(fitted, tmp_path, on):
    cell, width = "switch_fet_w60", 60.0
    state = "on" if on else "off"
    s = simulated_s(cell, on, tmp_path)
    y = y_from_s(s)
    simulated = drawn_fit.branches(y[CENTRE])
    predicted = fitted.branches(width, on, FREQUENCIES)
    omega = 2 * math.pi * FREQUENCIES[CENTRE]

    checked = []
    for name in drawn_fit.BRANCHES:
        if on and name == "ds":
            label, spice, model = "Ron", (1 / simulated[name]).real, (1 / predicted[name][CENTRE]).real
        elif simulated[name].imag / omega > LEAST_C_F:
            label, spice, model = f"C{name}", simulated[name].imag / omega, predicted[name][CENTRE].imag / omega
        else:
            continue
        checked.append(label)
        assert abs(model / spice - 1) < PART, \
            f"fitted {label} of {cell} {state} differs from ngspice by more than 5 %: {model:.4g} against {spice:.4g}"
    assert len(checked) >= LEAST_SEEN, f"only {checked} of {cell} {state} are large enough to compare"

    tool = twoport.loss_db(s_from_y(pi_admittance(fitted.pi(width, on, FREQUENCIES)))[:, 1, 0])
    spice = twoport.loss_db(s_from_y(drain_to_source(y))[:, 1, 0])
    error = np.max(np.abs(tool - spice))
    assert error < LOSS_DB, f"{cell} {state}: tool differs from ngspice by {error:.3f} dB in |S21|"


# ----------------------------------------------------------------------------
# Off capacitance at pre_layout=0 and 1
# ----------------------------------------------------------------------------
# Coff is -Y12 of the off pi section at 42 um, ss and 125 C, ring grounded.

COFF_WIDTH_UM     = 42.0
COFF_POINT        = ("ss", 125)
COFF_LAYOUT_1_FF  = 8.39
COFF_LAYOUT_0_FF  = 6.31
COFF_LAYOUT_1_TOL = 0.03
COFF_LAYOUT_0_TOL = 0.05
COFF_DROP         = 0.15


def off_capacitance_ff(pi):
    return float(np.squeeze(-pi_admittance(pi)[..., 0, 1]).imag / OMEGA * 1e15)


def test_pre_layout_0_carries_less_off_capacitance():
    layout_1 = off_capacitance_ff(fit.read(FIT_TOML)[COFF_POINT].device(COFF_WIDTH_UM, False, drawn_fit.FREQUENCY_HZ))
    layout_0 = off_capacitance_ff(drawn_fit.read(DRAWN_TOML)[COFF_POINT].pi(COFF_WIDTH_UM, False, drawn_fit.FREQUENCY_HZ))
    assert layout_0 < (1 - COFF_DROP) * layout_1, f"Coff is {layout_0:.3f} fF at pre_layout=0 against {layout_1:.3f} fF at 1"
    assert abs(layout_1 / COFF_LAYOUT_1_FF - 1) < COFF_LAYOUT_1_TOL, f"Coff at pre_layout=1 is {layout_1:.3f} fF"
    assert abs(layout_0 / COFF_LAYOUT_0_FF - 1) < COFF_LAYOUT_0_TOL, f"Coff at pre_layout=0 is {layout_0:.3f} fF"
