* ============================================================================
* swapped.spice    wire cell with S before D
* ============================================================================

.subckt swapped S D G VDD VSS
R1  D     S    10
RB  body  VSS  10k
.ends
