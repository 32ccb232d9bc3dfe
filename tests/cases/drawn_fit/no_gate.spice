* no_gate.spice    sg13_lv_nmos driven straight from the G port
.subckt cell D S G VDD VSS
XM1 D G S body sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XR2 body VSS VSS rhigh w=5e-07 l=3.275e-06 m=1 b=0
XD1 body VDD VSS isolbox l=10.36u w=11.7u
.ends
