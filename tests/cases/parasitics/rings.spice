* three isolbox rings on a VDD star about VDD.m, one ring pair also joined directly, one floating VDD piece
.subckt tr_switch ANT TX RX TXEN VDD VSS
X$1 XTS_body VDD.P0.Metal1 VSS isolbox w=1.597e-05 l=1.17e-05
X$2 XTH_body VDD.P1.Metal1 VSS isolbox w=2.464e-05 l=1.17e-05
X$3 XRS_body VDD.P2.Metal1 VSS isolbox w=1.699e-05 l=1.17e-05
Rext_1 VDD VDD.m.Metal1 1
Rext_2 VDD.P0.Metal1 VDD.m.Metal1 2
Rext_3 VDD.P1.Metal1 VDD.m.Metal1 4
Rext_4 VDD.P2.Metal1 VDD.m.Metal1 8
Rext_5 VDD.P0.Metal1 VDD.P1.Metal1 15
Rext_6 VDD.f1.Metal2 VDD.f2.Metal2 3
Cext_1 VDD.P0.Metal1 VSS 1f
.ends tr_switch
