* named.spice    sg13_lv_nmos that names pre_layout already
.subckt cell D S G VDD VSS
XM1 D gate S body sg13_lv_nmos w=16u l=0.13u ng=8 m=1 PRE_LAYOUT=1
.ends
