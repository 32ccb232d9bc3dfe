* two switch devices of two fingers each, with unequal wiring capacitors to their body and gate nets
.subckt tr_switch ANT TX RX TXEN VDD VSS
X$1 ANT.P0.nSD \$I27.P1.GatPoly TX.P0.nSD XTS_body sg13_lv_nmos w=4e-06 l=1.3e-07 ng=2 m=1
X$2 TX.P1.nSD \$I27.P2.GatPoly ANT.P0.nSD XTS_body sg13_lv_nmos w=4e-06 l=1.3e-07 ng=2 m=1
X$3 TX.P2.nSD \$I26.P1.GatPoly VSS.P0.nSD XTH_body sg13_lv_nmos w=4e-06 l=1.3e-07 ng=2 m=1
X$4 VSS.P1.nSD \$I26.P2.GatPoly TX.P2.nSD XTH_body sg13_lv_nmos w=4e-06 l=1.3e-07 ng=2 m=1
Cext_1 XTS_body ANT.P3.TopMetal2 1f
Cext_2 XTS_body.P4.Metal1 ANT 0.25f
Cext_3 TX.P5.Metal1 XTS_body 2f
Cext_4 XTS_body VSS 0.5f
Cext_5 XTS_body TXEN.P1.Metal1 0.125f
Cext_6 \$I27.P1.GatPoly ANT.P6.Metal1 0.7f
Cext_7 \$I27 TX 0.3f
Cext_8 TX.P7.Metal2 \$I27.P2.GatPoly 0.15f
Cext_9 \$I27 VSS.P8.TopMetal1 1.5f
Cext_10 VDD \$I27.P1.GatPoly 0.05f
Cext_11 XTS_body \$I27 0.08f
Cext_12 \$I27.P2.GatPoly XTS_body.P4.Metal1 0.02f
Cext_13 XTH_body TX.P9.Metal1 3.5f
Cext_14 XTH_body RX.P1.Metal2 0.2f
Cext_15 VSS XTH_body 4f
Cext_16 \$I26 TX 0.9f
Cext_17 \$I26.P1.GatPoly ANT 0.35f
Cext_18 \$I26 VSS 0.6f
Cext_19 TXEN \$I26.P2.GatPoly 0.11f
Cext_20 XTH_body.P3.Metal1 \$I26 0.27f
Cext_21 XTS_body XTH_body 0.0625f
Cext_22 \$I27 XTH_body.P3.Metal1 0.03f
Cext_23 \$I27 \$I26 0.004f
Cext_24 XTH_body XRS_body 0.01f
Cext_25 ANT TX 5f
Cext_26 XTS_body XTS_body.P4.Metal1 9f
Cext_27 \$I26 \$I26.P1.GatPoly 8f
.ends tr_switch
