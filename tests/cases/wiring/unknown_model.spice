* ============================================================================
* unknown_model.spice    cell calling a subcircuit that is nowhere defined
* ============================================================================

.subckt unknown_model D S G VDD VSS
X1  D     S    nosuchcell
RB  body  VSS  10k
.ends
