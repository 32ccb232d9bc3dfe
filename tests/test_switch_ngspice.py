# ============================================================================
# test_switch_ngspice.py    sized switch against ngspice S parameters
# ============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from bonpole import fit, ngspice, sizes, switch

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests/cases/switch"
LIMITS   = ROOT / "signoff/tr_switch.limits.toml"
SIZING   = ROOT / "designs/tr_switch/sizing.toml"
BENCH    = ROOT / "build/benches/sparam.spice"
NETLIST  = ROOT / "build/netlist/tr_switch.spice"
MODEL    = ROOT / "models/inductor2.lib"
LOSS_DB  = 0.5

# Per-frequency losses of the bench's six ports: (name, S index, tool figure, mode)
PATHS = (
    ("il_tx", "S_2_1", "il_tx_db",     "transmit"),
    ("il_rx", "S_6_4", "il_rx_db",     "receive"),
    ("iso",   "S_3_2", "iso_tx_rx_db", "transmit"),
)
CORNERS, TEMPERATURES = ngspice.read_limits(LIMITS)
POINTS = [(corner, float(temp)) for corner in CORNERS for temp in TEMPERATURES]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make first")
    return path


def per_frequency(deck):
    """The bench deck with every path's loss printed at each of its nine frequencies."""
    lines = []
    for name, index, _, _ in PATHS:
        lines += [f"let loss = -db({index})", "let k = 0", "while k < length(loss)",
                  "  let value = loss[k]", f'  echo "{name}_$&k = $&value"', "  let k = k + 1", "end"]
    head, tail = deck.rsplit(".endc", 1)
    return head + "\n".join(lines) + "\n.endc" + tail


def simulate(corner, temp, folder, bench=BENCH, cells=""):
    """Losses over frequency of the sparam bench at one point, in dB."""
    deck = built(bench).read_text()
    title, body = deck.split("\n", 1)
    body = re.sub(r"(?m)^\.param vdd=.*$", "", body)
    text = "\n".join([title, ngspice.header(corner, temp).rstrip("\n"), f".include {MODEL}", cells, per_frequency(body)])
    figures = ngspice.run(text, folder)
    for key, value in figures.items():
        if key.startswith("body_"):
            assert abs(value) < fit.BODY_LIMIT_V, f"{key} is {value} V, the well took a false operating point"
    found = {}
    for name, _, _, _ in PATHS:
        values = [figures.get(f"{name}_{k}") for k in range(len(switch.FREQUENCIES_HZ))]
        if None in values:
            pytest.fail(f"the bench printed no {name} at every frequency (see {folder})")
        found[name] = np.array(values)
    return found


def predicted(point, factor, design, layout):
    inputs = switch.Inputs({("here", 0.0): point}, {("here", 0.0): factor}, (), layout)
    return switch.point_figures(design, inputs, ("here", 0.0), layout=layout)


@pytest.fixture(scope="module")
def design():
    return switch.read(SIZING)


# ----------------------------------------------------------------------------
# Schematic at every point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner, temp", POINTS, ids=[f"{corner.name}_{temp:g}" for corner, temp in POINTS])
def test_schematic_against_ngspice(design, tmp_path, corner, temp):
    """The tool with its layout terms set to zero against the schematic, from a fit made by the code under test."""
    cells = fit.read_cells(sorted((ROOT / "designs/tr_switch/fit").glob("fit_w*.toml")))
    netlists = [built(ROOT / f"build/netlist/{fet.cell}.spice") for fet in cells]
    point = fit.fit_point(corner, temp, cells, netlists, tmp_path / "fit")

    tool = predicted(point, switch.CAP_CORNER[corner.cap], design, switch.NO_LAYOUT)
    spice = simulate(corner, temp, tmp_path / "sparam")
    for name, _, figure, _ in PATHS:
        error = np.max(np.abs(tool[figure] - spice[name]))
        assert error < LOSS_DB, (f"{figure} at {corner.name} {temp:g} C: tool differs from ngspice by {error:.3f} dB "
                                 f"(tool {np.round(tool[figure], 3).tolist()}, ngspice {np.round(spice[name], 3).tolist()})")


# ----------------------------------------------------------------------------
# Layout terms at the typical point
# ----------------------------------------------------------------------------

def layout_values(design, layout):
    sizing = switch.tomlfile.read(SIZING)
    values = {
        "L_ANT": design.line_h("ant"), "L_TX": design.line_h("tx"), "L_RX": design.line_h("rx"),
        "L_LINK": layout.link_h, "L_GROUND": layout.ground_h, "L_BRANCH": layout.branch_h, "L_TANK": layout.tank_h,
        "C_RES": layout.resonator_wiring_f,
        "C_ANT_HALF": switch.line_capacitance_f(design.lines["ant"]) / 2,
        "C_TX_HALF": switch.line_capacitance_f(design.lines["tx"]) / 2,
        "C_RX_HALF": switch.line_capacitance_f(design.lines["rx"]) / 2, "BLEED_L": f"{sizes.rhigh_length_um(design.bleed_ohm) * 1e-6:.6g}",
    }
    short = {"tx_series": "TS", "tx_shunt": "TH", "rx_series": "RS", "rx_shunt1": "H1", "rx_shunt2": "H2"}
    for role, tag in short.items():
        width = design.width_um(role)
        resistance = layout.wiring_ohm_um / width
        if role in switch.SHUNTS:
            values[f"RW_{tag}"] = resistance
        else:
            values[f"RW_{tag}_HALF"] = resistance / 2
        values[f"CW_{tag}"] = layout.wiring_f_um * width
        values[f"CDS_{tag}"] = layout.coupling_f_um * width
    for role, tag in (("tx_shunt", "TH"), ("rx_shunt1", "H1"), ("rx_shunt2", "H2")):
        tank = design.tanks[role]
        values |= {f"CAP_{tag}": tank.cap_um * 1e-6, f"W_{tag}": tank.spiral.w_um * 1e-6, f"S_{tag}": tank.spiral.s_um * 1e-6,
                   f"D_{tag}": tank.spiral.d_um * 1e-6, f"N_{tag}": tank.spiral.turns}
    link = design.link
    values |= {"W_LK": link.w_um * 1e-6, "S_LK": link.s_um * 1e-6, "D_LK": link.d_um * 1e-6, "N_LK": link.turns}
    assert sizing["assumption"]["bleed_ohm"] == design.bleed_ohm
    return {key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in values.items()}


def test_layout_terms_against_ngspice(design, tmp_path):
    """The tool with its planned layout terms against the schematic with the same terms as lumped elements."""
    inputs = switch.read_inputs(LIMITS, ROOT / "designs/tr_switch/fit.toml", ROOT / "designs/tr_switch/extraction.toml",
                                ROOT / "designs/tr_switch/resonance.toml")
    corner = next(corner for corner in CORNERS if corner.name == "tt")
    lumped = ngspice.fill(CASES / "layout_terms.spice", layout_values(design, inputs.layout))
    cells = built(NETLIST).read_text() + "\n" + lumped
    text = built(BENCH).read_text()
    assert re.search(r"(?m)^xtransmit .* tr_switch$", text) and re.search(r"(?m)^xreceive .* tr_switch$", text)

    # The bench's own instances take the lumped copy
    bench = tmp_path / "sparam_layout.spice"
    bench.write_text(re.sub(r"(?m)^(x(?:transmit|receive) .*) tr_switch$", r"\1 tr_switch_layout", text))
    spice = simulate(corner, 27.0, tmp_path / "sparam", bench, cells)
    tool = switch.point_figures(design, inputs, ("tt", 27.0))
    schematic = predicted(inputs.points["tt", 27.0], 1.0, design, switch.NO_LAYOUT)
    for name, _, figure, _ in PATHS:
        error = np.max(np.abs(tool[figure] - spice[name]))
        assert error < LOSS_DB, (f"{figure} with layout terms: tool differs from ngspice by {error:.3f} dB "
                                 f"(tool {np.round(tool[figure], 3).tolist()}, ngspice {np.round(spice[name], 3).tolist()})")
    # The terms must act: at least one figure moves by more than the tolerance against the bare schematic
    moved = max(np.max(np.abs(tool[figure] - schematic[figure])) for _, _, figure, _ in PATHS)
    assert moved > LOSS_DB, f"the layout terms move no figure by more than {LOSS_DB} dB ({moved:.3f} dB)"
