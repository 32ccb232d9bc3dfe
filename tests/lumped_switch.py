# ============================================================================
# lumped_switch.py    lumped example switch shared by the tests
# ============================================================================

import numpy as np

from bonpole.twoport import Pi, Series, Shunt, ShuntPath, Switch

FREQUENCY_HZ = np.linspace(37e9, 41e9, 9)
OMEGA        = 2 * np.pi * FREQUENCY_HZ

# 60 um reference device
REF_WIDTH_UM  = 60.0
REF_RON_OHM   = 11.0
REF_COFF_F    = 13.5e-15
REF_CSHUNT_F  = 11e-15

GROUND_L_H    = 20e-12
RX_LINK_L_H   = 120e-12
PAD_C_F       = 25e-15


def device(width_um, on):
    scale = width_um / REF_WIDTH_UM
    terminal = 1j * OMEGA * REF_CSHUNT_F * scale
    z = REF_RON_OHM / scale if on else 1 / (1j * OMEGA * REF_COFF_F * scale)
    return Pi(z, terminal, terminal)


def grounded(width_um, on):
    return ShuntPath((device(width_um, on), Series(1j * OMEGA * GROUND_L_H)))


def switch(transmit):
    tx = (device(80, transmit), grounded(40, not transmit))
    rx = (device(60, not transmit), grounded(30, transmit), Series(1j * OMEGA * RX_LINK_L_H), grounded(20, transmit))
    return Switch(tx=tx, rx=rx, ant=(Shunt(1j * OMEGA * PAD_C_F),))
