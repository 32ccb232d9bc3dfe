* ============================================================================
* body_50p1.spice    body held at 50.1 mV by a divider from VDD
* ============================================================================
* At tt, 1.2 V * 501 / 12k = 50.1 mV.

.subckt body_50p1 D S G VDD VSS
R1  D     S    10
RT  VDD   body 11499
RB  body  VSS  501
.ends
