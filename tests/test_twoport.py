# ============================================================================
# test_twoport.py    loss equations, cascade against nodal solution
# ============================================================================

import math

import numpy as np
import pytest

from bonpole import twoport
from bonpole.twoport import ANT, RX, TX, Pi, Series, Shunt, ShuntPath, Switch
from lumped_switch import FREQUENCY_HZ, OMEGA, device, switch


def through_loss_db(abcd):
    return twoport.loss_db(twoport.s_from_abcd(abcd)[..., 1, 0])


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------

def test_series_resistor_hand_value():
    # |S21| = 2 / (2 + 10/50) = 1/1.1, so IL = 20 log10 1.1 = 0.8279 dB
    assert through_loss_db(twoport.series_abcd(10.0)) == pytest.approx(0.8279, abs=0.001), \
        "ABCD insertion loss of a 10 ohm series resistor is not 0.8279 dB"
    assert twoport.series_loss_db(10.0, 0.0) == pytest.approx(0.8279, abs=0.001), \
        "series closed form for a 10 ohm resistor is not 0.8279 dB"


def test_shunt_off_state_form():
    # At 39 GHz and 20 fF, pi f C z0 = pi * 39e9 * 20e-15 * 50 = 0.122522, so the
    # re-derived loss is 10 log10(1 + 0.122522^2) = 10 log10(1.015012) = 0.064710 dB.
    # The printed form gives 10 log10(1 + 0.122522 * 50) = 10 log10(7.1261) = 8.5285 dB.
    frequency_hz = 39e9
    capacitance_f = 20e-15
    closed = twoport.shunt_off_loss_db(frequency_hz, capacitance_f)
    abcd = through_loss_db(twoport.shunt_abcd(2j * math.pi * frequency_hz * capacitance_f))
    printed = 10 * math.log10(1 + math.pi * frequency_hz * capacitance_f * twoport.Z0 ** 2)

    assert closed == pytest.approx(abcd, abs=1e-9), "shunt off-state loss differs from the ABCD result"
    assert closed == pytest.approx(0.064710, abs=1e-5), "shunt off-state loss differs from the hand value 0.064710 dB"
    assert abs(printed - closed) > 1.0, "printed shunt off-state form is within 1 dB of the re-derived one"


def test_series_reactance_is_a_loss():
    # X = 50 ohm: 10 log10(1 + (50/100)^2) = 10 log10 1.25 = 0.9691 dB.
    # Squaring jX gives 10 log10(1 - 0.25) = -1.2494 dB, a gain from a lossless element.
    reactance = 50.0
    closed = twoport.series_loss_db(0.0, reactance)
    abcd = through_loss_db(twoport.series_abcd(1j * reactance))
    squared_jx = 10 * np.log10(1 + (1j * reactance / (2 * twoport.Z0)) ** 2).real

    assert closed > 0, "series reactance gives no loss"
    assert closed == pytest.approx(0.9691, abs=1e-4), "series reactance loss differs from the hand value 0.9691 dB"
    assert closed == pytest.approx(abcd, abs=1e-9), "series reactance loss differs from the ABCD result"
    assert squared_jx < 0 and abs(squared_jx - abcd) > 2.0, "squared jX form agrees with the ABCD result"


@pytest.mark.parametrize("resistive, reactive", [(3.0, -40.0), (25.0, 80.0), (0.5, 5.0), (120.0, -300.0)])
def test_series_closed_form_against_abcd(resistive, reactive):
    abcd = through_loss_db(twoport.series_abcd(resistive + 1j * reactive))
    assert twoport.series_loss_db(resistive, reactive) == pytest.approx(abcd, abs=1e-9), \
        "series closed form differs from the ABCD result"


@pytest.mark.parametrize("conductance, susceptance", [(1e-3, 4e-3), (0.02, -0.015), (0.0, 0.05), (0.1, 0.3)])
def test_shunt_closed_form_against_abcd(conductance, susceptance):
    abcd = through_loss_db(twoport.shunt_abcd(conductance + 1j * susceptance))
    assert twoport.shunt_loss_db(conductance, susceptance) == pytest.approx(abcd, abs=1e-9), \
        "shunt closed form differs from the ABCD result"


# ----------------------------------------------------------------------------
# Algebra
# ----------------------------------------------------------------------------

def test_empty_cascade_is_identity():
    assert np.array_equal(twoport.cascade(()), np.eye(2)), "empty cascade is not the identity"


def test_reversed_pi_swaps_terminals():
    element = Pi(5.0, 1e-3j, 4e-3j).reversed()
    assert (element.ya, element.yb) == (4e-3j, 1e-3j), "reversed Pi keeps its terminal admittances in place"


def test_grounded_device_admittance():
    path = ShuntPath((Pi(20.0, 2e-3j, 7e-3j),))
    assert path.admittance() == pytest.approx(2e-3j + 1 / 20.0, abs=1e-15), "grounded Pi admittance is not ya + 1/z"


def test_reciprocal_s12_equals_s21():
    s = twoport.s_from_abcd(device(60, False).abcd() @ twoport.series_abcd(1j * OMEGA * 80e-12))
    assert np.allclose(s[..., 0, 1], s[..., 1, 0], rtol=0, atol=1e-12), "S12 differs from S21 of a reciprocal chain"


# ----------------------------------------------------------------------------
# Cascade against nodal solution
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("transmit", [True, False], ids=["transmit", "receive"])
def test_cascade_against_nodal(transmit):
    cascaded = twoport.cascade_s(switch(transmit))
    nodal = twoport.nodal_s(switch(transmit))

    assert cascaded.shape == nodal.shape == (len(FREQUENCY_HZ), 3, 3), "S matrices do not have shape (9, 3, 3)"
    difference = np.abs(twoport.loss_db(cascaded) - twoport.loss_db(nodal))
    assert difference.max() < 0.01, "cascade S differs from nodal S by 0.01 dB or more"
    assert np.abs(cascaded - nodal).max() < 1e-9, "cascade S differs from nodal S in complex value"


def test_figures_cascade_against_nodal():
    cascaded = twoport.figures(switch(True), switch(False))
    nodal = twoport.figures(switch(True), switch(False), method=twoport.nodal_s)

    assert set(cascaded) == set(twoport.WORST), "figures do not match the WORST names"
    for name in cascaded:
        assert np.abs(cascaded[name] - nodal[name]).max() < 0.01, f"cascade {name} differs from nodal"


def test_ports_in_order():
    s = twoport.cascade_s(switch(True))
    assert np.all(twoport.loss_db(s[..., TX, ANT]) < 3), "transmit mode does not pass ANT to TX"
    assert np.all(twoport.loss_db(s[..., RX, ANT]) > 20), "transmit mode does not block ANT to RX"


# ----------------------------------------------------------------------------
# Worst point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.4, 1.3], [1.3, 0.4]], ids=["rising", "falling"])
def test_worst_insertion_loss_is_greatest(values):
    assert twoport.worst({"il_tx_db": np.array(values)}) == {"il_tx_db": 1.3}, "worst insertion loss is not the greatest"


@pytest.mark.parametrize("values", [[22.0, 31.5], [31.5, 22.0]], ids=["rising", "falling"])
def test_worst_isolation_is_least(values):
    assert twoport.worst({"iso_tx_rx_db": np.array(values)}) == {"iso_tx_rx_db": 22.0}, "worst isolation is not the least"


@pytest.mark.parametrize("figures, message", [
    ({"il_ant_db": np.array([1.0])},         "unknown figure 'il_ant_db'"),
    ({"rl_tx_db": np.array([])},             "'rl_tx_db' is empty"),
    ({"off_rx_db": np.array([30.0, np.nan])}, "'off_rx_db' holds NaN"),
    ({"il_rx_db": "1.2 dB"},                 "'il_rx_db' is not numeric"),
], ids=["unknown", "empty", "nan", "garbled"])
def test_worst_rejects(figures, message):
    with pytest.raises(ValueError, match=message):
        twoport.worst(figures)


# ----------------------------------------------------------------------------
# Garbled elements
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("item", ["Pi(11, 0, 0)", None, 50.0], ids=["string", "none", "number"])
def test_garbled_arm_element(item):
    with pytest.raises(TypeError, match="not a Series, Shunt, Pi or ShuntPath"):
        Switch(tx=(device(60, True), item), rx=(device(60, False),))


def test_garbled_shunt_path_element():
    with pytest.raises(TypeError, match="not a Series, Shunt, Pi or ShuntPath"):
        ShuntPath((device(30, True), "ground"))


def test_empty_shunt_path():
    with pytest.raises(ValueError, match="ShuntPath has no elements"):
        ShuntPath(())


def test_shunt_path_without_series_part():
    with pytest.raises(ValueError, match="shorts its node to ground"):
        ShuntPath((Shunt(1e-3j),))


def test_series_element_at_antenna():
    with pytest.raises(TypeError, match="only Shunt or ShuntPath"):
        Switch(tx=(device(60, True),), rx=(device(60, False),), ant=(Series(10.0),))


def test_garbled_element_value():
    with pytest.raises(TypeError, match="Series z must be a complex number"):
        Series("10 ohm")
