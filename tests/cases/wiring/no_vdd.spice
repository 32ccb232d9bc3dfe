* ============================================================================
* no_vdd.spice    wire cell without its VDD port
* ============================================================================

.subckt no_vdd D S G VSS
R1  D     S    10
RB  body  VSS  10k
.ends
