* ============================================================================
* wire.spice    10 ohm from D to S, body tied to VSS
* ============================================================================

.subckt wire D S G VDD VSS
R1  D     S    10
RB  body  VSS  10k
.ends
