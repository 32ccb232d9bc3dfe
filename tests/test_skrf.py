# ============================================================================
# test_skrf.py    lumped networks against scikit-rf
# ============================================================================

import numpy as np
import pytest
import skrf
from skrf.network import connect
from skrf.media import DefinedGammaZ0

from bonpole import twoport
from bonpole.twoport import Series, Shunt
from lumped_switch import GROUND_L_H, PAD_C_F, REF_COFF_F, REF_CSHUNT_F, REF_RON_OHM, REF_WIDTH_UM, RX_LINK_L_H, device, grounded, switch

FREQUENCY = skrf.Frequency(37, 41, 9, unit="GHz")
OMEGA     = 2 * np.pi * FREQUENCY.f
MEDIA     = DefinedGammaZ0(FREQUENCY, z0=twoport.Z0)
LIMIT_DB  = 0.01


def largest_difference_db(bonpole_s, network):
    return np.abs(twoport.loss_db(bonpole_s) + network.s_db).max()


# ----------------------------------------------------------------------------
# Same networks, both ways
# ----------------------------------------------------------------------------

def skrf_device(width_um, on):
    scale = width_um / REF_WIDTH_UM
    terminal = MEDIA.shunt_capacitor(REF_CSHUNT_F * scale)
    core = MEDIA.resistor(REF_RON_OHM / scale) if on else MEDIA.capacitor(REF_COFF_F * scale)
    return terminal ** core ** terminal


def skrf_grounded(width_um, on):
    return MEDIA.shunt(skrf_device(width_um, on) ** MEDIA.inductor(GROUND_L_H) ** MEDIA.short())


def skrf_switch(transmit):
    tx = skrf_device(80, transmit) ** skrf_grounded(40, not transmit)
    rx = (skrf_device(60, not transmit) ** skrf_grounded(30, transmit) ** MEDIA.inductor(RX_LINK_L_H)
          ** skrf_grounded(20, transmit))

    # A two-port joined to a larger network takes over the joined port index,
    # so the arms land on tee ports 1 and 2 as TX and RX.
    antenna = connect(MEDIA.shunt_capacitor(PAD_C_F), 1, MEDIA.tee(), 0)
    network = connect(antenna, 1, tx, 0)
    return connect(network, 2, rx, 0)


def skrf_figures(transmit, receive):
    transmit_db = -transmit.s_db
    receive_db = -receive.s_db
    return {
        "il_tx_db":     transmit_db[:, 1, 0],
        "il_rx_db":     receive_db[:, 2, 0],
        "iso_tx_rx_db": transmit_db[:, 2, 1],
        "rl_tx_db":     np.minimum(transmit_db[:, 0, 0], transmit_db[:, 1, 1]),
        "rl_rx_db":     np.minimum(receive_db[:, 0, 0], receive_db[:, 2, 2]),
        "off_tx_db":    receive_db[:, 1, 0] - transmit_db[:, 1, 0],
        "off_rx_db":    transmit_db[:, 2, 0] - receive_db[:, 2, 0],
    }


# ----------------------------------------------------------------------------
# Two-ports
# ----------------------------------------------------------------------------

def test_series_element():
    bonpole_s = twoport.s_from_abcd(Series(1j * OMEGA * RX_LINK_L_H).abcd())
    network = MEDIA.inductor(RX_LINK_L_H)
    assert largest_difference_db(bonpole_s, network) < LIMIT_DB, "bonpole series element differs from scikit-rf"


def test_shunt_element():
    bonpole_s = twoport.s_from_abcd(Shunt(1j * OMEGA * PAD_C_F).abcd())
    network = MEDIA.shunt_capacitor(PAD_C_F)
    assert largest_difference_db(bonpole_s, network) < LIMIT_DB, "bonpole shunt element differs from scikit-rf"


# A 1 uohm shunt reads as a short and a 1 Mohm series arm as an open
@pytest.mark.parametrize("element, expected", [(Shunt(1e6 + 0 * OMEGA), -1), (Series(1e6 + 0 * OMEGA), 1)],
                         ids=["short", "open"])
def test_reflection_sign(element, expected):
    s = twoport.s_from_abcd(element.abcd())
    assert np.abs(s[:, 0, 0] - expected).max() < 1e-3, "a short or an open reflects with the wrong sign"


@pytest.mark.parametrize("on", [True, False], ids=["on", "off"])
def test_pi_device(on):
    bonpole_s = twoport.s_from_abcd(device(60, on).abcd())
    network = skrf_device(60, on)
    assert largest_difference_db(bonpole_s, network) < LIMIT_DB, "bonpole Pi device differs from scikit-rf"


def test_cascade():
    chain = (Series(1j * OMEGA * RX_LINK_L_H), device(80, False), Shunt(1j * OMEGA * PAD_C_F), grounded(30, True))
    bonpole_s = twoport.s_from_abcd(twoport.cascade(chain))
    network = (MEDIA.inductor(RX_LINK_L_H) ** skrf_device(80, False) ** MEDIA.shunt_capacitor(PAD_C_F)
               ** skrf_grounded(30, True))
    assert largest_difference_db(bonpole_s, network) < LIMIT_DB, "bonpole chain cascade differs from scikit-rf"


# ----------------------------------------------------------------------------
# Three-port switch
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("transmit", [True, False], ids=["transmit", "receive"])
def test_switch(transmit):
    bonpole_s = twoport.cascade_s(switch(transmit))
    network = skrf_switch(transmit)
    assert largest_difference_db(bonpole_s, network) < LIMIT_DB, "bonpole cascade differs from scikit-rf"


@pytest.mark.parametrize("transmit", [True, False], ids=["transmit", "receive"])
def test_switch_phase(transmit):
    # 39 GHz, the middle of the nine points
    bonpole_s = twoport.cascade_s(switch(transmit))[4]
    network = skrf_switch(transmit)
    assert FREQUENCY.f[4] == 39e9
    assert np.abs(bonpole_s - network.s[4]).max() < 1e-9, "bonpole cascade S differs from scikit-rf in complex value"


def test_switch_figures():
    bonpole_figures = twoport.figures(switch(True), switch(False))
    reference = skrf_figures(skrf_switch(True), skrf_switch(False))

    assert set(bonpole_figures) == set(reference), "bonpole figure names differ from the scikit-rf set"
    for name, values in reference.items():
        assert np.abs(bonpole_figures[name] - values).max() < LIMIT_DB, f"bonpole {name} differs from scikit-rf"


@pytest.mark.parametrize("transmit", [True, False], ids=["transmit", "receive"])
def test_switch_with_feed(transmit):
    plain = switch(transmit)
    fed = twoport.Switch(tx=plain.tx, rx=plain.rx, ant=plain.ant,
                         feed=(Shunt(1 / 10e3), Series(1j * OMEGA * 25e-12)))

    # 10 kohm to ground at ANT, then 25 pH to the tee, where the pad sits
    feed = MEDIA.shunt_resistor(10e3) ** MEDIA.inductor(25e-12) ** MEDIA.shunt_capacitor(PAD_C_F)
    tx = skrf_device(80, transmit) ** skrf_grounded(40, not transmit)
    rx = (skrf_device(60, not transmit) ** skrf_grounded(30, transmit) ** MEDIA.inductor(RX_LINK_L_H)
          ** skrf_grounded(20, transmit))
    network = connect(connect(connect(feed, 1, MEDIA.tee(), 0), 1, tx, 0), 2, rx, 0)

    assert largest_difference_db(twoport.cascade_s(fed), network) < LIMIT_DB, "bonpole feed differs from scikit-rf"
    assert np.allclose(twoport.nodal_s(fed), twoport.cascade_s(fed), rtol=0, atol=1e-9), "nodal and cascade S differ with a feed"
