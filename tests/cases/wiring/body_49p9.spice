* ============================================================================
* body_49p9.spice    body held at 49.9 mV by a divider from VDD
* ============================================================================
* At tt, 1.2 V * 499 / 12k = 49.9 mV.

.subckt body_49p9 D S G VDD VSS
R1  D     S    10
RT  VDD   body 11501
RB  body  VSS  499
.ends
