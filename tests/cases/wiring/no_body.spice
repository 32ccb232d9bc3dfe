* ============================================================================
* no_body.spice    wire cell without a body net
* ============================================================================

.subckt no_body D S G VDD VSS
R1  D     S    10
RW  well  VSS  10k
.ends
