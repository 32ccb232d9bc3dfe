* ============================================================================
* extracted.spice    small switch in the form of a KLayout-PEX netlist
* ============================================================================
* XTS.XM1 is three fingers, the middle one written source first. XMP1 of the
* schematic is left out.
.subckt other A B
Rext_1 A B 1
.ends other
.subckt tr_switch ANT TX RX TXEN VDD VSS
X$1 XTS_body VDD VSS isolbox w=1.17e-05 l=1.495e-05
X$2 XRH_body VDD VSS isolbox w=1.17e-05 l=1.495e-05
X$3 txen_t.P0.GatPoly \$5.P0.GatPoly VSS rhigh w=5e-07 l=3.275e-06 ps=0 b=0 m=1
X$4 XTS_body VSS.P0.GatPoly VSS rhigh w=5e-07 l=3.275e-06 ps=0 b=0 m=1
X$5 ANT.P0.nSD \$5.P1.GatPoly TX.P0.nSD XTS_body sg13_lv_nmos w=6e-06 l=1.3e-07 ng=3 pre_layout=0 m=0.333333333333
X$6 TX.P0.nSD \$5.P2.GatPoly ANT.P1.nSD XTS_body sg13_lv_nmos w=6e-06 l=1.3e-07 ng=3 pre_layout=0 m=0.333333333333
X$7 ANT.P2.nSD \$5.P3.GatPoly TX.P1.nSD XTS_body sg13_lv_nmos w=6e-06 l=1.3e-07 ng=3 pre_layout=0 m=0.333333333333
X$8 TX.P2.nSD \$6.P0.GatPoly VSS.P1.nSD XRH_body sg13_lv_nmos w=6e-06 l=1.3e-07 ng=3 pre_layout=0 m=1
X$9 txen_t.P1.GatPoly \$6.P1.GatPoly VSS rhigh w=5e-07 l=3.275e-06 ps=0 b=0 m=1
X$10 XRH_body VSS.P2.GatPoly VSS rhigh w=5e-07 l=3.275e-06 ps=0 b=0 m=1
X$11 TX VSS VSS inductor2 w=3e-06 s=2.1e-06 d=3.659e-05 nr_r=1
X$12 TX.P3.MIM VSS.P3.Metal5 cap_cmim w=1.875e-06 l=1.875e-06 m=1
X$13 ANT.P3.GatPoly VSS.P4.GatPoly VSS rhigh w=5e-07 l=3.275e-06 ps=0 b=0 m=1
X$14 txen_t.P2.nSD TXEN.P0.GatPoly VSS.P5.nSD VSS sg13_lv_nmos w=1e-06 l=1.3e-07 ng=1 pre_layout=0 m=1
Cext_1 ANT VSS 1.2f
Cext_2 ANT.$1.TopMetal2 \$5 0.03f
Cext_3 TX VSS 0.8f
Cext_4 \$6.$0.GatPoly XRH_body 0.11f
Rext_1 ANT ANT.$1.TopMetal2 0.05
Rext_2 ANT.$1.TopMetal2 ANT.P0.nSD 0.8
Rext_3 ANT.$1.TopMetal2 ANT.P1.nSD 0.8
Rext_4 ANT.$1.TopMetal2 ANT.P2.nSD 0.8
Rext_5 ANT ANT.P3.GatPoly 2.1
Rext_6 TX TX.P0.nSD 0.6
Rext_7 TX TX.P1.nSD 0.6
Rext_8 TX TX.P2.nSD 0.6
Rext_9 TX TX.P3.MIM 2.4
Rext_10 VSS VSS.P0.GatPoly 6.7
Rext_11 VSS VSS.P1.nSD 0.4
Rext_12 VSS VSS.P2.GatPoly 6.7
Rext_13 VSS VSS.P3.Metal5 0.09
Rext_14 VSS VSS.P4.GatPoly 6.7
Rext_15 VSS VSS.P5.nSD 0.4
Rext_16 \$5 \$5.P0.GatPoly 5.1
Rext_17 \$5 \$5.P1.GatPoly 5.1
Rext_18 \$5 \$5.P2.GatPoly 5.1
Rext_19 \$5 \$5.P3.GatPoly 5.1
Rext_20 \$6 \$6.P0.GatPoly 5.1
Rext_21 \$6 \$6.P1.GatPoly 5.1
Rext_22 txen_t txen_t.P0.GatPoly 3.3
Rext_23 txen_t txen_t.P1.GatPoly 3.3
Rext_24 txen_t txen_t.P2.nSD 0.7
Rext_25 TXEN TXEN.P0.GatPoly 4.2
.ENDS tr_switch
