* ============================================================================
* no_value.spice    an extracted resonator with a capacitor value missing
* ============================================================================

.subckt no_value P N VSS
C1 P VSS 1.5f
C2 P N
.ends no_value
