* ============================================================================
* bad_value.spice    capacitor value that does not parse
* ============================================================================

.subckt bad_value D S G VDD VSS
R1  D     S    10
RB  body  VSS  10k
C1  D     VSS  1.2.3f
.ends
