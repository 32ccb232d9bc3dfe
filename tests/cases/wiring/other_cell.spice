* ============================================================================
* other_cell.spice    a netlist that defines another cell
* ============================================================================

.subckt wire D S G VDD VSS
R1  D     S    10
RB  body  VSS  10k
.ends
