# ============================================================================
# test_reduction.py    reduced extraction against the full one
# ============================================================================

from pathlib import Path

import pytest

from scripts import load

ROOT      = Path(__file__).resolve().parents[1]
LIMITS    = ROOT / "signoff/tr_switch.limits.toml"
DECK      = ROOT / "build/benches/sparam.spice"
SCHEMATIC = ROOT / "build/netlist/tr_switch.spice"
FULL      = ROOT / "build/extract/tr_switch_full.spice"
REDUCED   = ROOT / "build/extract/tr_switch.spice"
LINES     = ROOT / "build/extract/tr_switch.lines.toml"
MODEL     = ROOT / "models/inductor2.lib"


reduction = load("benches/sparam/reduction.py", "reduction")

BOUNDS = {"insertion_loss_tx": 3.0, "insertion_loss_rx": 3.5}
FIGURES = {"il_tx_db": 2.98, "il_rx_db": 3.38, "iso_tx_rx_db": 50.9, "rl_tx_db": 11.26, "rl_rx_db": 11.43}


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make first")
    return path


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, step", [("il_tx_db", 0.01), ("il_rx_db", 0.01), ("iso_tx_rx_db", 0.1),
                                        ("rl_tx_db", 0.1), ("rl_rx_db", 0.1)])
@pytest.mark.parametrize("sign", [1, -1])
def test_each_figure_just_inside_and_past(name, step, sign):
    inside = FIGURES | {name: FIGURES[name] + sign * 0.98 * step}
    past = FIGURES | {name: FIGURES[name] + sign * 1.02 * step}
    assert reduction.compare(FIGURES, inside, BOUNDS) == []
    assert reduction.compare(past, FIGURES, BOUNDS)[0].startswith(name)
    assert reduction.compare(FIGURES, past, BOUNDS)[0].startswith(name)


@pytest.mark.parametrize("name, row", [("il_tx_db", "insertion_loss_tx"), ("il_rx_db", "insertion_loss_rx")])
def test_full_loss_just_past_its_row(name, row):
    # The reduced figure stays under the row while the full one passes it
    full = FIGURES | {name: BOUNDS[row] + 0.004}
    reduced = FIGURES | {name: BOUNDS[row] - 0.004}
    misses = reduction.compare(full, reduced, BOUNDS)
    assert len(misses) == 1 and row in misses[0]
    assert reduction.compare(FIGURES | {name: BOUNDS[row] - 0.004}, reduced, BOUNDS) == []


def test_missing_figure_fails():
    with pytest.raises(reduction.ReductionError, match="reduced netlist's run printed no rl_rx_db"):
        reduction.compare(FIGURES, {key: value for key, value in FIGURES.items() if key != "rl_rx_db"}, BOUNDS)


def test_row_maxima_from_the_limits():
    assert reduction.maxima(LIMITS) == {"insertion_loss_tx": 3.0, "insertion_loss_rx": 3.5}


# ----------------------------------------------------------------------------
# Netlists refused
# ----------------------------------------------------------------------------

GOOD = "* tr_switch\n* reduced by kpex's netlist reduce, TICER\n.subckt tr_switch ANT TX RX TXEN VDD VSS\nR1 ANT TX 1\n.ends tr_switch\n"


def test_missing_reduced_netlist_is_named(tmp_path):
    with pytest.raises(reduction.ReductionError, match=f"reduced netlist {tmp_path}/absent.spice cannot serve"):
        reduction.check_netlist(tmp_path / "absent.spice", True)


@pytest.mark.parametrize("text", [GOOD.replace(".ends tr_switch\n", ""), GOOD.replace("tr_switch ANT", "other ANT"),
                                  "\0\0garbled"])
def test_garbled_reduced_netlist_is_named(tmp_path, text):
    path = tmp_path / "reduced.spice"
    path.write_text(text)
    with pytest.raises(reduction.ReductionError, match=f"reduced netlist {path}"):
        reduction.check_netlist(path, True)


def test_netlists_given_the_wrong_way_round(tmp_path):
    path = tmp_path / "reduced.spice"
    path.write_text(GOOD)
    reduction.check_netlist(path, True)
    with pytest.raises(reduction.ReductionError, match="full netlist .* has the line"):
        reduction.check_netlist(path, False)
    path.write_text(GOOD.replace("* reduced by kpex's netlist reduce, TICER\n", ""))
    with pytest.raises(reduction.ReductionError, match="reduced netlist .* lacks the line"):
        reduction.check_netlist(path, True)


# ----------------------------------------------------------------------------
# Built extraction, ss and 125 C
# ----------------------------------------------------------------------------

def test_reduced_against_full_at_the_slow_hot_point(tmp_path):
    full, reduced, misses = reduction.run(built(FULL), built(REDUCED), built(DECK), built(LINES), built(SCHEMATIC),
                                          MODEL, LIMITS, "ss", 125.0, tmp_path / "runs")
    assert misses == [], "; ".join(misses)
    assert set(full) == set(reduced)
