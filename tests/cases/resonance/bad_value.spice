* ============================================================================
* bad_value.spice    an extracted resonator with a garbled capacitor value
* ============================================================================

.subckt bad_value P N VSS
C1 P VSS 1.2.3f
.ends bad_value
