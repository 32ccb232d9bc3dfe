* ============================================================================
* floating.spice    wire cell with a net held by capacitors only
* ============================================================================

.subckt floating D S G VDD VSS
R1  D     S    10
RB  body  VSS  10k
C1  D     lost 1f
C2  lost  VSS  2f
.ends
