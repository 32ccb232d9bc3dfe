* ============================================================================
* truncated.spice    wire cell cut off before its .ends
* ============================================================================

.subckt truncated D S G VDD VSS
R1  D     S    10
RB  body  VSS  10k
C1  D     VSS  1f
