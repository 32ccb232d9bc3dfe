# ============================================================================
# test_sparam_extracted.py    line inductances in the simulated extraction
# ============================================================================

import dataclasses
import os
import re
from pathlib import Path

import numpy as np
import pytest

from bonpole import lines, ngspice, parasitics, spice, switch

ROOT      = Path(__file__).resolve().parents[1]
LIMITS    = ROOT / "signoff/tr_switch.limits.toml"
SIZING    = ROOT / "designs/tr_switch/sizing.toml"
DECK      = ROOT / "build/benches/sparam.spice"
SCHEMATIC = ROOT / "build/netlist/tr_switch.spice"
EXTRACTED = ROOT / "build/extract/tr_switch.spice"
FULL      = ROOT / "build/extract/tr_switch_full.spice"
LINES     = ROOT / "build/extract/tr_switch.lines.toml"
MODEL     = ROOT / "models/inductor2.lib"
FIT_DRAWN = ROOT / "designs/tr_switch/fit_drawn.toml"
LIMIT_DB  = 0.5

RX_GROUNDS = ("ground_rx_shunt1", "ground_rx_shunt2", "n_strap_rx_shunt1", "n_strap_rx_shunt2")


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make first")
    return path


def typical():
    corners, _ = ngspice.read_limits(LIMITS)
    return next(corner for corner in corners if corner.name == "tt")


def run(folder, leave_out=()):
    """Figures of the sparam bench on the extraction with its lines, at tt and 27 C."""
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(ngspice.header(typical(), 27.0) + ".options klu\n.param vdd=1.2\n" + f".include {MODEL}\n")
    environment = {"SIGNOFF_NETLIST": str(built(EXTRACTED)), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(folder)}
    result = lines.bench(built(DECK), built(LINES), built(SCHEMATIC), dict(os.environ) | environment, leave_out)
    assert result.withheld is None, result.withheld
    return {name: float(value) for name, value in result.values}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sparam_extracted")
    return run(folder / "all"), run(folder / "no_rx_ground", RX_GROUNDS)


# ----------------------------------------------------------------------------
# The copy holds the listed inductances
# ----------------------------------------------------------------------------

def test_copy_holds_every_line(tmp_path):
    table = lines.read(built(LINES))
    schematic = lines.flatten(built(SCHEMATIC), table.cell)
    text = lines.insert(built(EXTRACTED).read_text(), table, schematic)
    for entry in table.entries:
        values = [spice.number(match) for match in re.findall(rf"(?im)^Lline_{entry.name}_\d+ \S+ \S+ (\S+)$", text)]
        assert values, f"the copy holds no inductor of {entry.name}"
        parallel = 1 / sum(1 / value for value in values)
        assert parallel == pytest.approx(entry.inductance_ph * 1e-12, rel=1e-3, abs=0), f"{entry.name} is not simulated as listed"


GROUNDS_MISS = ("listed miss: leaving the receive grounds out of the copy lowers isolation at tt and 27 C (by 0.227 dB "
                "on the sizing settled by make resize with the resonator leads as drawn), where the tool on its "
                "planned terms raises it (0.960 dB); the drawn network lowers it by 0.201 dB, so the case's premise "
                "that the grounds raise isolation does not hold for the drawn switch")


@pytest.mark.xfail(reason=GROUNDS_MISS, strict=False)
def test_receive_grounds_raise_isolation_as_predicted(runs):
    """The isolation lost to the receive shunt grounds, by ngspice on the extraction and by the tool."""
    drawn, without = runs
    simulated = without["iso_tx_rx_db"] - drawn["iso_tx_rx_db"]

    table = lines.read(LINES)
    strap_h = np.mean([entry.inductance_ph for entry in table.entries if entry.name in RX_GROUNDS[:2]]) * 1e-12
    inputs = switch.read_inputs(LIMITS, ROOT / "designs/tr_switch/fit.toml", ROOT / "designs/tr_switch/extraction.toml",
                                ROOT / "designs/tr_switch/resonance.toml")
    design = switch.read(SIZING)
    grounded = dataclasses.replace(inputs.layout, ground_h=strap_h)
    bare = dataclasses.replace(inputs.layout, ground_h=0.0)
    predicted = (switch.point_figures(design, inputs, ("tt", 27.0), layout=bare)["iso_tx_rx_db"].min()
                 - switch.point_figures(design, inputs, ("tt", 27.0), layout=grounded)["iso_tx_rx_db"].min())

    # The strapped grounds are small, so a copy without them would also meet the 0.5 dB bar; at least half of the
    # tool's rise must show
    assert simulated > predicted / 2 > 0, (f"taking out the receive grounds raised isolation by {simulated:.3f} dB, "
                                           f"against {predicted:.3f} dB in the tool")
    assert abs(simulated - predicted) < LIMIT_DB, (f"taking out the receive grounds raised isolation by {simulated:.3f} dB "
                                                   f"in ngspice and {predicted:.3f} dB in the tool")


# ----------------------------------------------------------------------------
# The tool's post-layout prediction against ngspice on the extraction
# ----------------------------------------------------------------------------

TOOL_BAR_DB = 0.5


@pytest.fixture(scope="module")
def drawn_inputs(tmp_path_factory):
    """The tool's inputs on the parasitics of this very extraction."""
    path = tmp_path_factory.mktemp("drawn_terms") / "parasitics.toml"
    parasitics.write(path, parasitics.measure(FULL, LINES), str(FULL), str(LINES))
    return switch.read_inputs(LIMITS, ROOT / "designs/tr_switch/fit.toml", ROOT / "designs/tr_switch/extraction.toml",
                              ROOT / "designs/tr_switch/resonance.toml", path, FIT_DRAWN)


@pytest.mark.parametrize("figure", ["il_tx_db", "il_rx_db", "iso_tx_rx_db"])
def test_tool_on_the_drawn_terms_against_the_extraction(runs, drawn_inputs, figure):
    """At tt and 27 C, the tool on the parasitics of this very extraction against the bench on it."""
    drawn, _ = runs
    values = switch.point_figures(switch.read(SIZING), drawn_inputs, ("tt", 27.0))[figure]
    tool = values.max() if figure.startswith("il") else values.min()
    assert abs(tool - drawn[figure]) < TOOL_BAR_DB, f"{figure}: the tool gives {tool:.3f} dB, ngspice {drawn[figure]:.3f} dB"


def ground_change(runs, inputs):
    """(ngspice, tool) change of isolation at tt and 27 C with the four receive grounds left out of both."""
    drawn, without = runs
    terms = inputs.layout.drawn
    bare = dataclasses.replace(inputs.layout, drawn=dataclasses.replace(terms, line_h={**terms.line_h, **{name: 0.0 for name in RX_GROUNDS}}))
    design = switch.read(SIZING)
    predicted = (switch.point_figures(design, inputs, ("tt", 27.0), layout=bare)["iso_tx_rx_db"].min()
                 - switch.point_figures(design, inputs, ("tt", 27.0))["iso_tx_rx_db"].min())
    return without["iso_tx_rx_db"] - drawn["iso_tx_rx_db"], predicted


@pytest.mark.xfail(reason=GROUNDS_MISS, strict=False)
def test_receive_grounds_against_the_drawn_tool(runs, drawn_inputs):
    """The same four inductances left out of the tool's drawn terms, like for like with the copy."""
    simulated, predicted = ground_change(runs, drawn_inputs)
    assert simulated > predicted / 2 > 0 and abs(simulated - predicted) < LIMIT_DB, (
        f"taking out the receive grounds raised isolation by {simulated:.3f} dB in ngspice and {predicted:.3f} dB in the tool")


def test_receive_grounds_move_isolation_as_the_drawn_tool_predicts(runs, drawn_inputs):
    """The four inductances left out of the tool's drawn terms and of the copy move isolation the same way, within
    a fifth of the bar."""
    simulated, predicted = ground_change(runs, drawn_inputs)
    assert abs(simulated) > 0.1 and predicted * simulated > 0, (simulated, predicted)
    assert abs(simulated - predicted) < LIMIT_DB / 5, (
        f"taking out the receive grounds moved isolation by {simulated:.3f} dB in ngspice and {predicted:.3f} dB in the tool")
