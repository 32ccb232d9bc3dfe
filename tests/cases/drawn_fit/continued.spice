* continued.spice    two sg13_lv_nmos, one continued on a second line, and a continued port list
.subckt cell D S G
+ VDD VSS
XM1 D gate S body sg13_lv_nmos w=16u l=0.13u
+ ng=8 m=1
XM2 D gate S body sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XR1 gate G VSS rhigh w=5e-07 l=3.275e-06 m=1 b=0
.ends
