* no_body.spice    sg13_lv_nmos on a body net named bulk, body named in a comment
.subckt cell D S G VDD VSS
* XR2 body VSS VSS rhigh w=5e-07 l=3.275e-06 m=1 b=0
XM1 D gate S bulk sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XR1 gate G VSS rhigh w=5e-07 l=3.275e-06 m=1 b=0
XR2 bulk VSS VSS rhigh w=5e-07 l=3.275e-06 m=1 b=0
.ends
