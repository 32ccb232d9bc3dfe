* ============================================================================
* attached.spice    every port at a pin, bulk terminals on the bare net
* ============================================================================
.SUBCKT cell body G S VDD D VSS
X$1 body VDD VSS isolbox w=1.138e-05 l=9.7e-06
X$2 VSS.P0.GatPoly body VSS.P0.GatPoly rhigh w=5e-07 l=3.275e-06 ps=0 b=0 m=1
X$3 G.P0.GatPoly \$3 VSS rhigh w=5e-07 l=3.275e-06 ps=0 b=0 m=1
X$4 D.P0.nSD \$3.P1.GatPoly S.P0.nSD body sg13_lv_nmos w=2e-06 l=1.3e-07
+ as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06
Rext_1 \$3 \$3.P1.GatPoly 6.67
Rext_2 body body.$1.Metal1 6.67
Rext_3 D D.$378.Metal4 0.0099
Rext_4 D.$378.Metal4 D.P0.nSD 17
Rext_5 G G.P0.GatPoly 6.67
Rext_6 S S.$320.Metal4 0.00814
Rext_7 S.$320.Metal4 S.P0.nSD 17
Rext_8 VSS VSS.$1.Metal1 2.57
Rext_9 VSS.$1.Metal1 VSS.P0.GatPoly 6.67
Cext_1 \$3 VSS 0.0964559f
Cext_2 D.$378.Metal4 S.$320.Metal4 1.5f
Cext_3 VDD VSS 0.25f
.ENDS cell
