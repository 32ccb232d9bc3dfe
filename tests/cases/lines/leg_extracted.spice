* ============================================================================
* leg_extracted.spice    the leg cell in the form of a KLayout-PEX netlist
* ============================================================================
* XR.XR1 is three fingers of 450 ohm, the middle one written the other way
* round, and its far end is the unlabelled net $9.
.subckt tr_switch ANT TX RX TXEN VDD VSS
X$1 ANT.P0.Metal1 \$9.P0.Metal1 XR_body rhigh r=450
X$2 \$9.P1.Metal1 ANT.P1.Metal1 XR_body rhigh r=450
X$3 ANT.P2.Metal1 \$9.P2.Metal1 XR_body rhigh r=450
X$4 \$9.P3.Metal1 VSS.P0.Metal1 XR_body rhigh r=50
X$5 XR_body VSS.P1.Metal1 VSS rhigh r=1000
Rext_1 ANT ANT.P0.Metal1 0.3
Rext_2 ANT ANT.P1.Metal1 0.3
Rext_3 ANT ANT.P2.Metal1 0.3
Rext_4 \$9 \$9.P0.Metal1 0.3
Rext_5 \$9 \$9.P1.Metal1 0.3
Rext_6 \$9 \$9.P2.Metal1 0.3
Rext_7 \$9 \$9.P3.Metal1 0.2
Rext_8 VSS VSS.P0.Metal1 0.1
Rext_9 VSS VSS.P1.Metal1 0.1
.ENDS tr_switch
