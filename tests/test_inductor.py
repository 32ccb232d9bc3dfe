# ============================================================================
# test_inductor.py    inductor2 model, lead inductance and resonator sums
# ============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from bonpole import inductor, ngspice, spice
from bonpole.inductor import InductorError, Spiral

ROOT      = Path(__file__).resolve().parents[1]
MODEL     = ROOT / "models/inductor2.lib"
KIT       = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MAGIC     = KIT / "libs.tech/magic/ihp-sg13g2-extract.tech"
OMEGA     = 2 * math.pi * 39e9
TOP_METAL = (134, 0)

# (w, s, nr_r) of the spirals drawn around their least inner diameter
DRAWN = [(2.0, 2.1, 1), (3.0, 2.1, 2)]
STEPS = (-0.01, 0.0, 0.01)

KLAYOUT_SCRIPT = """
import klayout.db as db

library = db.Library.library_by_name("SG13_dev")
declaration = library.layout().pcell_declaration("inductor2")
for parameter in declaration.get_parameters():
    print(f"default {{parameter.name}}={{parameter.default}}")

layout = db.Layout()
layout.dbu = 0.001
metal = layout.layer({layer}, {datatype})
for w, s, turns, d in {drawings!r}:
    cell = layout.create_cell("inductor2", "SG13_dev", {{"w": f"{{w}}u", "s": f"{{s}}u", "d": f"{{d}}u", "nr_r": turns}})
    box = cell.bbox_per_layer(metal)
    print(f"drawn {{w}} {{s}} {{turns}} {{d}} {{box.left}} {{box.bottom}} {{box.right}} {{box.top}}")
"""

DEFAULT_LINE = re.compile(r"default (\w+)=(.*)")
DRAWN_LINE   = re.compile(r"drawn (\S+) (\S+) (\d+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)")


def drawings():
    rows = []
    for w, s, turns in DRAWN:
        least = inductor.min_diameter_um(w, s, turns)
        rows += [(w, s, turns, round(least + step, 3)) for step in STEPS]
    return rows


@pytest.fixture(scope="module")
def pcell(tmp_path_factory):
    """Defaults of the kit's inductor2 declaration and the TopMetal2 box of each drawing."""
    script = tmp_path_factory.mktemp("klayout") / "inductor2.py"
    script.write_text(KLAYOUT_SCRIPT.format(layer=TOP_METAL[0], datatype=TOP_METAL[1], drawings=drawings()))
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech/klayout"))
    done = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                          env=environment, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr

    defaults, boxes = {}, {}
    for line in done.stdout.splitlines():
        if match := DEFAULT_LINE.fullmatch(line):
            defaults[match[1]] = match[2]
        elif match := DRAWN_LINE.fullmatch(line):
            key = (float(match[1]), float(match[2]), int(match[3]), float(match[4]))
            boxes[key] = tuple(int(match[index]) for index in range(5, 9))
        elif line.strip():
            pytest.fail(f"klayout printed an unparsed line {line!r}\n{done.stderr}")
    assert len(boxes) == len(drawings()), done.stdout + done.stderr
    return defaults, boxes


def kit_number(defaults, name):
    value = spice.number(defaults.get(name, ""))
    assert value is not None, f"inductor2 default {name} = {defaults.get(name)!r} does not parse"
    return value


def kit_default(defaults):
    w, s, d = (round(kit_number(defaults, name) * 1e6, 3) for name in ("w", "s", "d"))
    return Spiral(w, s, d, int(defaults["nr_r"]))


# ----------------------------------------------------------------------------
# Kit PCell
# ----------------------------------------------------------------------------

def test_inductance_near_kit_estimate(pcell):
    defaults, _ = pcell
    assert kit_number(defaults, "rEstim") > 0
    estimate = kit_number(defaults, "lEstim")
    assert estimate == pytest.approx(33.303e-12, rel=0.05, abs=0)
    assert inductor.inductance_h(kit_default(defaults)) == pytest.approx(estimate, rel=0.10, abs=0)


@pytest.mark.parametrize("w, s, turns", DRAWN)
def test_pcell_enlarges_below_least_diameter(pcell, w, s, turns):
    _, boxes = pcell
    below, least, above = (boxes[row] for row in drawings() if row[:3] == (w, s, turns))
    assert below == least
    assert above[2] - above[0] > least[2] - least[0] and above[3] - above[1] > least[3] - least[1]


@pytest.mark.parametrize("w, s, turns", DRAWN)
def test_spiral_refuses_below_least_diameter(w, s, turns):
    least = inductor.min_diameter_um(w, s, turns)
    with pytest.raises(InductorError):
        Spiral(w, s, round(least - 0.01, 3), turns)


def test_spiral_refuses_on_grid_below_least_diameter():
    # least 34.095 um for w = 3 um, s = 2.1 um, nr_r = 2
    with pytest.raises(InductorError, match="below the PCell's least 34.095 um"):
        Spiral(3.0, 2.1, 34.09, 2)


@pytest.mark.parametrize("w, s, turns", [
    DRAWN[0],
    pytest.param(*DRAWN[1]),
])
def test_spiral_accepts_least_diameter(w, s, turns):
    Spiral(w, s, inductor.min_diameter_um(w, s, turns), turns)


# ----------------------------------------------------------------------------
# Hand values at the kit's default geometry
# ----------------------------------------------------------------------------
# w = 2 um, s = 2.1 um, d = 15.48 um, one turn

def test_series_resistance_by_hand():
    # d_out = 15.48 + 2*2 = 19.48 um, d_avg = 17.48 um, fill = 4 / 34.96
    fill = 4 / 34.96
    sheet = math.log(2.29 / fill) + 0.19 * fill ** 2
    inductance = 4e-7 * math.pi * 17.48e-6 * 1.07 / 2 * sheet
    resistance = 2 * math.pi * 39e9 * inductance / 15
    spiral = Spiral(2.0, 2.1, 15.48, 1)
    assert inductor.inductance_h(spiral) == pytest.approx(inductance, rel=0.005, abs=0)
    assert inductor.series_resistance_ohm(spiral) == pytest.approx(resistance, rel=0.005, abs=0)
    assert resistance == pytest.approx(0.5757, rel=0.001, abs=0)


def test_substrate_capacitance_by_hand():
    # one turn: centre line 8 * tan(22.5 deg) * 17.48 um, 2 um wide, two edges, half at each terminal
    track = 8 * math.tan(math.radians(22.5)) * (15.48 + 2)
    capacitance = (3.233e-18 * track * 2 + 31.175e-18 * 2 * track) / 2
    assert inductor.substrate_capacitance_f(Spiral(2.0, 2.1, 15.48, 1)) == pytest.approx(capacitance, rel=0.005, abs=0)
    assert capacitance == pytest.approx(1.993e-15, rel=0.001, abs=0)


def test_substrate_coefficients_match_kit_magic_rules():
    text = MAGIC.read_text()
    area = re.search(r"^\s*defaultareacap\s+allm7\s+metal7\s+(\S+)\s*$", text, re.MULTILINE)
    edge = re.search(r"^\s*defaultperimeter\s+allm7\s+metal7\s+(\S+)\s*$", text, re.MULTILINE)
    assert area and edge, f"{MAGIC}: no TopMetal2 area or perimeter capacitance"
    assert inductor.AREA_CAP_F_UM2 == pytest.approx(float(area[1]) * 1e-18, rel=1e-9, abs=0)
    assert inductor.EDGE_CAP_F_UM == pytest.approx(float(edge[1]) * 1e-18, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Model in ngspice
# ----------------------------------------------------------------------------

def test_model_impedance_at_39ghz(tmp_path):
    spiral = Spiral(3.0, 2.1, 36.0, 2)
    deck = "\n".join([
        "inductor2 alone at 39 GHz",
        f".include {MODEL}",
        "X1 la 0 0 inductor2 w=3u s=2.1u d=36u nr_r=2",
        "V1 la 0 dc 0 ac 1",
        ".control",
        "ac lin 1 39e9 39e9",
        "let z = -1/i(v1)",
        "let z_re = real(z)",
        "let z_im = imag(z)",
        'echo "z_re = $&z_re"',
        'echo "z_im = $&z_im"',
        ".endc",
        ".end",
        "",
    ])
    figures = ngspice.run(deck, tmp_path / "run", ("z_re", "z_im"))

    branch = inductor.series_resistance_ohm(spiral) + 1j * OMEGA * inductor.inductance_h(spiral)
    expected = 1 / (1 / branch + 1j * OMEGA * inductor.substrate_capacitance_f(spiral))
    assert figures["z_re"] == pytest.approx(expected.real, rel=0.005, abs=0)
    assert figures["z_im"] == pytest.approx(expected.imag, rel=0.005, abs=0)


def test_library_header_and_ports():
    lines = inductor.library().splitlines()
    assert re.match(r"\* inductor2\.lib\s+generated by bonpole inductor\b", lines[0])
    subckt = next(line for line in lines if line.lower().startswith(".subckt"))
    words = subckt.split()
    assert words[1:5] == ["inductor2", "la", "lb", "sub"]
    assert [word.split("=")[0] for word in words[5:]] == ["w", "s", "d", "nr_r"]


def test_committed_model_is_current():
    assert MODEL.read_text() == inductor.library(), "models/inductor2.lib is stale, run make"


# ----------------------------------------------------------------------------
# Garbled geometry
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("w, s, d, turns", [
    ("3u",         2.1,   36.0,  2),
    (float("nan"), 2.1,   36.0,  2),
    (-3.0,         2.1,   36.0,  2),
    (1.99,         2.1,   36.0,  2),
    (3.0,          2.095, 36.0,  2),
    (3.005,        2.1,   36.0,  2),
    (3.0,          2.1,   36.0,  1.5),
    (3.0,          2.1,   36.0,  True),
    (3.0,          2.1,   36.0,  0),
    (3.0,          2.1,   300.0, 11),
], ids=["string", "nan", "negative", "narrow", "close", "off_grid", "half_turn", "bool_turns", "no_turns", "eleven_turns"])
def test_garbled_geometry_fails(w, s, d, turns):
    with pytest.raises(InductorError):
        Spiral(w, s, d, turns)


def test_least_sizes_pass():
    Spiral(2.0, 2.1, 14.76, 1)
    Spiral(3.0, 2.1, 300.0, 10)


# ----------------------------------------------------------------------------
# Lead inductance
# ----------------------------------------------------------------------------

def test_bar_by_hand():
    # 30 um long, 2 um by 3 um: 2e-7 * 30e-6 * (ln(60 / 5) + 0.5 + 0.2235 * 5 / 30)
    expected = 2e-7 * 30e-6 * (math.log(60 / 5) + 0.5 + 0.2235 * 5 / 30)
    assert inductor.bar_inductance_h(30, 2, 3) == pytest.approx(expected, rel=0.005, abs=0)
    assert expected == pytest.approx(18.13e-12, rel=0.001, abs=0)


def test_mutual_by_hand():
    # 30 um at 4.1 um: 2e-7 * l * (ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l)
    ratio = 30 / 4.1
    expected = 2e-7 * 30e-6 * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    assert inductor.mutual_inductance_h(30, 4.1) == pytest.approx(expected, rel=0.005, abs=0)
    assert expected == pytest.approx(10.89e-12, rel=0.001, abs=0)


@pytest.mark.parametrize("length, spacing", [(0, 4.1), (30, 0)], ids=["length", "spacing"])
def test_mutual_zero_refused(length, spacing):
    with pytest.raises(InductorError, match="no mutual inductance"):
        inductor.mutual_inductance_h(length, spacing)


@pytest.mark.parametrize("first, second", [(5.1, 8.0), (8.0, 5.1)])
def test_pair_grows_with_spacing(first, second):
    wider, closer = max(first, second), min(first, second)
    values = {spacing: inductor.pair_inductance_h(30, 3, 2, spacing) for spacing in (first, second)}
    assert values[wider] > values[closer] > 0


@pytest.mark.parametrize("spacing", [3.0, 2.99])
def test_pair_refuses_touching_bars(spacing):
    with pytest.raises(InductorError, match="cannot lie"):
        inductor.pair_inductance_h(30, 3, 2, spacing)


def test_pair_just_apart_passes():
    assert inductor.pair_inductance_h(30, 3, 2, 3.01) > 0


# ----------------------------------------------------------------------------
# Resonator closed form
# ----------------------------------------------------------------------------

L_TANK = 300e-12
C_TANK = 30e-15


def test_lossless_resonance():
    expected = 1 / (2 * math.pi * math.sqrt(L_TANK * C_TANK))
    assert inductor.resonance_hz(L_TANK, C_TANK) == pytest.approx(expected, rel=1e-12, abs=0)


def test_loss_lowers_resonance_by_half_inverse_q_squared():
    resistance = 5.0
    quality = math.sqrt(L_TANK / C_TANK) / resistance
    lossless = inductor.resonance_hz(L_TANK, C_TANK)
    drop = 1 - inductor.resonance_hz(L_TANK, C_TANK, resistance) / lossless
    assert drop == pytest.approx(1 / (2 * quality ** 2), rel=0.01, abs=0)


def test_resistance_just_past_critical_fails():
    critical = math.sqrt(L_TANK / C_TANK)
    inductor.resonance_hz(L_TANK, C_TANK, critical * (1 - 1e-6))
    with pytest.raises(InductorError, match="never resonates"):
        inductor.resonance_hz(L_TANK, C_TANK, critical * (1 + 1e-6))


@pytest.mark.parametrize("inductance, capacitance, resistance", [(0, C_TANK, 0), (L_TANK, -C_TANK, 0), (L_TANK, C_TANK, -1)])
def test_resonance_refuses_bad_elements(inductance, capacitance, resistance):
    with pytest.raises(InductorError):
        inductor.resonance_hz(inductance, capacitance, resistance)


@pytest.mark.parametrize("resistance", [0.0, 4.9])
def test_tuning_capacitance_round_trip(resistance):
    node = 36e-15
    tune = inductor.tuning_capacitance_f(L_TANK, node, 39e9, resistance)
    assert tune > 0
    assert inductor.resonance_hz(L_TANK, node + tune, resistance) == pytest.approx(39e9, rel=1e-9, abs=0)


def test_inductor_too_large_to_tune_fails():
    # 300 pH against 60 fF resonates at 37 GHz, below 39 GHz
    with pytest.raises(InductorError, match="draw a smaller inductor"):
        inductor.tuning_capacitance_f(L_TANK, 60e-15, 39e9, 4.9)


@pytest.mark.parametrize("capacitance", [5e-15, 19e-15, 100e-15])
def test_cmim_side_round_trip(capacitance):
    side = inductor.cmim_side_um(capacitance)
    assert side / inductor.GRID_UM == pytest.approx(round(side / inductor.GRID_UM), abs=1e-6)
    half_step = inductor.cmim_capacitance_f(side + inductor.GRID_UM / 2, side + inductor.GRID_UM / 2) \
        - inductor.cmim_capacitance_f(side, side)
    assert abs(inductor.cmim_capacitance_f(side, side) - capacitance) <= half_step * (1 + 1e-6)


def test_cmim_just_below_least_side_fails():
    with pytest.raises(InductorError, match="below its least 1.14 um"):
        inductor.cmim_side_um(inductor.cmim_capacitance_f(1.135, 1.135))


@pytest.mark.parametrize("side", [1.14, 1.145])
def test_cmim_at_least_side_passes(side):
    assert inductor.cmim_side_um(inductor.cmim_capacitance_f(side, side)) == pytest.approx(side, abs=1e-9)
