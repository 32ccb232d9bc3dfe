# ============================================================================
# test_tool_extracted.py    drawn tool network against the extracted switch
# ============================================================================

import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from bonpole import lines, ngspice, parasitics, resonance, switch, twoport

ROOT       = Path(__file__).resolve().parents[1]
LIMITS     = ROOT / "signoff/tr_switch.limits.toml"
FIT        = ROOT / "designs/tr_switch/fit.toml"
FIT_DRAWN  = ROOT / "designs/tr_switch/fit_drawn.toml"
EXTRACTION = ROOT / "designs/tr_switch/extraction.toml"
RESONANCE  = ROOT / "designs/tr_switch/resonance.toml"
SIZING     = ROOT / "designs/tr_switch/sizing.toml"
DECK       = ROOT / "build/benches/sparam.spice"
SCHEMATIC  = ROOT / "build/netlist/tr_switch.spice"
REDUCED    = ROOT / "build/extract/tr_switch.spice"
FULL       = ROOT / "build/extract/tr_switch_full.spice"
LINES      = ROOT / "build/extract/tr_switch.lines.toml"
MODEL      = ROOT / "models/inductor2.lib"

NODE_TOLERANCE = 0.02              # of the extracted node's resonance
TANK_LEAST_HZ  = 38.2e9
JOBS           = 2
BARS_DB = {
    "il_tx_db":     0.5,
    "il_rx_db":     0.5,
    "iso_tx_rx_db": 1.0,
    "rl_tx_db":     0.5,
    "rl_rx_db":     0.5,
    "off_tx_db":    1.0,
    "off_rx_db":    1.0,
}


def every_point():
    corners, temperatures = ngspice.read_limits(LIMITS)
    return [(corner, float(temp)) for corner in corners for temp in temperatures]


POINTS = every_point()


def label(key):
    return f"{key[0]}_{key[1]:g}"


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make first")
    return path


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def extracted_hz(rows, role, key):
    """The extracted resonance of one shunt node at one point, from the extracted_top rows."""
    found = [row for row in rows if isinstance(row, dict) and row.get("role") == role
             and (row.get("corner"), row.get("temp")) == key]
    if len(found) != 1:
        raise ValueError(f"{len(found)} extracted_top rows hold {role} at {key[0]} {key[1]:g} C, not one")
    value = found[0].get("extracted_ghz")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"the {role} row at {key[0]} {key[1]:g} C has no usable extracted_ghz ({value!r})")
    return value * 1e9


def node_miss(role, key, tool_hz, simulated_hz, tolerance=NODE_TOLERANCE):
    """Why the tool's node resonance is not within the tolerance of the extracted one, or None."""
    error = tool_hz / simulated_hz - 1
    if math.isfinite(error) and abs(error) < tolerance:
        return None
    return (f"{role} at {key[0]} {key[1]:g} C: the tool puts the node at {tool_hz / 1e9:.3f} GHz, the extraction at "
            f"{simulated_hz / 1e9:.3f} GHz ({error * 100:+.2f} %, limit {tolerance * 100:g} %)")


def tank_miss(role, tank_hz, least=TANK_LEAST_HZ):
    if tank_hz >= least:
        return None
    return f"{role}: the device with its tank and own wiring resonates at {tank_hz / 1e9:.3f} GHz, below {least / 1e9:g} GHz"


def figure_miss(figure, key, tool_db, simulated_db):
    """Why the tool's band worst is not within the figure's bar of the bench's, or None."""
    bar = BARS_DB[figure]
    gap = tool_db - simulated_db
    if math.isfinite(gap) and abs(gap) < bar:
        return None
    return (f"{figure} at {key[0]} {key[1]:g} C: the tool gives {tool_db:.3f} dB, ngspice {simulated_db:.3f} dB "
            f"({gap:+.3f} dB, bar {bar:g} dB)")


def bench_figures(result):
    """The bench's figures as floats; a bench that withholds them, or leaves one out, fails."""
    if result.withheld is not None:
        raise ValueError(f"{result.withheld} (see {result.log})")
    figures = {name: float(value) for name, value in result.values}
    missing = [name for name in BARS_DB if name not in figures]
    if missing:
        raise ValueError(f"the bench gave no {', '.join(missing)} (see {result.log})")
    return figures


# ----------------------------------------------------------------------------
# Benches and the tool
# ----------------------------------------------------------------------------

def bench_run(corner, temp, folder):
    folder.mkdir(parents=True)
    environment = lines.own_environment(folder, REDUCED, corner, temp, MODEL)
    try:
        return bench_figures(lines.bench(DECK, LINES, SCHEMATIC, environment))
    except (lines.LinesError, ValueError) as error:
        return f"{corner.name} {temp:g} C: {error}"


def run_benches(folder, points=POINTS):
    """{(corner, temp): figures, or why there are none} of the sparam bench on the reduced extraction."""
    for path in (DECK, SCHEMATIC, REDUCED, LINES, MODEL):
        built(path)

    # One ngspice thread each, so JOBS runs take JOBS cores
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        done = {(corner.name, temp): pool.submit(bench_run, corner, temp, Path(folder) / f"{corner.name}_{temp:g}")
                for corner, temp in points}
        return {key: future.result() for key, future in done.items()}


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    return run_benches(tmp_path_factory.mktemp("tool_extracted"))


@pytest.fixture(scope="module")
def tool(tmp_path_factory):
    """(design, inputs) on the drawn terms of this very extraction."""
    path = tmp_path_factory.mktemp("tool_parasitics") / "parasitics.toml"
    parasitics.write(path, parasitics.measure(built(FULL), built(LINES)), str(FULL), str(LINES))
    inputs = switch.read_inputs(LIMITS, FIT, EXTRACTION, RESONANCE, drawn=path, fit_drawn=built(FIT_DRAWN))
    return switch.read(SIZING), inputs


@pytest.fixture(scope="module")
def tool_worst(tool):
    """The tool's band worst of each figure at a point, each point taken once."""
    design, inputs = tool
    found = {}

    def worst(key):
        if key not in found:
            found[key] = twoport.worst(switch.point_figures(design, inputs, key))
        return found[key]
    return worst


# ----------------------------------------------------------------------------
# Checks by hand
# ----------------------------------------------------------------------------

def test_nine_points_of_the_limits():
    assert [label((corner.name, temp)) for corner, temp in POINTS] == [
        "tt_-40", "tt_27", "tt_125", "ss_-40", "ss_27", "ss_125", "ff_-40", "ff_27", "ff_125"]


ROWS = [{"role": "tx_shunt", "corner": "tt", "temp": 27.0, "extracted_ghz": 36.0},
        {"role": "tx_shunt", "corner": "ss", "temp": 125.0, "extracted_ghz": 35.0}]


def test_row_of_each_point_is_taken():
    assert extracted_hz(ROWS, "tx_shunt", ("ss", 125.0)) == pytest.approx(35e9, rel=1e-12, abs=0)
    assert extracted_hz(ROWS[::-1], "tx_shunt", ("tt", 27.0)) == pytest.approx(36e9, rel=1e-12, abs=0)


@pytest.mark.parametrize("rows, message", [
    (ROWS[:1],                                               "0 extracted_top rows hold tx_shunt at ss 125 C"),
    (ROWS + ROWS[1:],                                        "2 extracted_top rows hold tx_shunt at ss 125 C"),
    ([ROWS[0], {**ROWS[1], "extracted_ghz": "35"}],          "has no usable extracted_ghz"),
    ([ROWS[0], {**ROWS[1], "extracted_ghz": math.nan}],      "has no usable extracted_ghz"),
    ([ROWS[0], {key: ROWS[1][key] for key in ("role", "corner", "temp")}], "has no usable extracted_ghz"),
], ids=["missing", "twice", "text", "nan", "no_value"])
def test_bad_rows_fail(rows, message):
    with pytest.raises(ValueError, match=message):
        extracted_hz(rows, "tx_shunt", ("ss", 125.0))


@pytest.mark.parametrize("error", [0.0199, -0.0199])
def test_node_just_inside_passes(error):
    assert node_miss("tx_shunt", ("tt", 27.0), 36e9 * (1 + error), 36e9) is None


@pytest.mark.parametrize("error", [0.0201, -0.0201])
def test_node_just_outside_fails(error):
    assert "limit 2 %" in node_miss("tx_shunt", ("tt", 27.0), 36e9 * (1 + error), 36e9)


def test_node_not_a_number_fails():
    assert node_miss("tx_shunt", ("tt", 27.0), math.nan, 36e9) is not None


@pytest.mark.parametrize("tank_hz, passes", [(38.2e9, True), (38.19e9, False), (math.nan, False)])
def test_tank_bound(tank_hz, passes):
    assert (tank_miss("tx_shunt", tank_hz) is None) == passes


@pytest.mark.parametrize("figure, bar", list(BARS_DB.items()))
@pytest.mark.parametrize("sign", [1, -1])
def test_figure_bar(figure, bar, sign):
    key = ("ss", 125.0)
    assert figure_miss(figure, key, 20.0 + sign * bar * 0.99, 20.0) is None
    assert figure_miss(figure, key, 20.0 + sign * bar * 1.01, 20.0) is not None


def test_figure_not_a_number_fails():
    assert figure_miss("il_tx_db", ("tt", 27.0), math.nan, 1.0) is not None


@pytest.mark.parametrize("order", [0, 1])
def test_tool_worst_over_the_band(order):
    # Insertion loss takes the highest value, the others the lowest
    values = [1.0, 3.0] if order == 0 else [3.0, 1.0]
    worst = twoport.worst({"il_tx_db": values, "iso_tx_rx_db": values, "rl_rx_db": values})
    assert worst == {"il_tx_db": 3.0, "iso_tx_rx_db": 1.0, "rl_rx_db": 1.0}


def test_bench_figures_read():
    result = lines.Result(tuple((name, "1.5") for name in BARS_DB), None, Path("sparam_lines.log"))
    assert bench_figures(result) == {name: 1.5 for name in BARS_DB}


def test_withheld_bench_fails():
    result = lines.Result((), "figures withheld, bodies off ground: xtransmit.xts.body", Path("sparam_lines.log"))
    with pytest.raises(ValueError, match="figures withheld, bodies off ground"):
        bench_figures(result)


def test_bench_without_a_figure_fails():
    result = lines.Result((("il_tx_db", "1.5"),), None, Path("sparam_lines.log"))
    with pytest.raises(ValueError, match="the bench gave no il_rx_db, iso_tx_rx_db"):
        bench_figures(result)


# ----------------------------------------------------------------------------
# Shunt nodes of the extraction
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key", resonance.TOP_POINTS, ids=label)
@pytest.mark.parametrize("role", switch.SHUNTS)
def test_node_against_extraction(tool, role, key):
    rows = tomllib.loads(built(RESONANCE).read_text()).get("extracted_top", [])
    simulated = extracted_hz(rows, role, key)
    design, inputs = tool
    miss = node_miss(role, key, switch.node_resonance_hz(design, inputs, role, key), simulated)
    assert miss is None, miss


@pytest.mark.parametrize("role", switch.SHUNTS)
def test_tank_resonance(tool, role):
    design, inputs = tool
    miss = tank_miss(role, switch.tank_resonance_hz(design, inputs, role))
    assert miss is None, miss


# ----------------------------------------------------------------------------
# Sparam bench on the reduced extraction
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figure", list(BARS_DB))
@pytest.mark.parametrize("key", [(corner.name, temp) for corner, temp in POINTS], ids=label)
def test_figure_against_extraction(benches, tool_worst, key, figure):
    simulated = benches[key]
    if isinstance(simulated, str):
        pytest.fail(simulated)
    miss = figure_miss(figure, key, tool_worst(key)[figure], simulated[figure])
    assert miss is None, miss
