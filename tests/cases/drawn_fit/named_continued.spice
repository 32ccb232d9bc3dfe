* named_continued.spice    pre_layout on the continuation of an sg13_lv_nmos
.subckt cell D S G VDD VSS
XM1 D gate S body sg13_lv_nmos w=16u l=0.13u
+ ng=8 m=1 pre_layout=0
.ends
