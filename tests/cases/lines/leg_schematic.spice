* ============================================================================
* leg_schematic.spice    two resistors from ANT to VSS, as xschem writes them
* ============================================================================
.subckt tr_switch ANT TX RX TXEN VDD VSS
XR ANT VSS VSS leg
.ends

.subckt leg A B VSS
XR1 A middle body rhigh w=5e-07 l=3.275e-06 m=1 b=0
XR3 middle B body rhigh w=5e-07 l=3.275e-06 m=1 b=0
XR2 body VSS VSS rhigh w=5e-07 l=3.275e-06 m=1 b=0
.ends
