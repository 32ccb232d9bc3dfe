impedance of the leg cell into ANT at 39 GHz
* ============================================================================
* leg_deck.spice    leg bench in the form of an xschem testbench
* ============================================================================
xdut ant 0 0 0 vdd 0 tr_switch
VDD vdd 0 {vdd}
I1 0 ant dc 0 ac 1

.param vdd=1.2
.nodeset v(xdut.xr.body)=0

.control
op
echo "body_xdut_xr = $&v(xdut.xr.body)"
echo "supply_v = $&v(vdd)"
ac lin 1 39e9 39e9
let z_re = real(v(ant))
let z_im = imag(v(ant))
echo "z_re = $&z_re"
echo "z_im = $&z_im"
.endc

.subckt tr_switch ANT TX RX TXEN VDD VSS
XR ANT VSS VSS leg
.ends

.subckt leg A B VSS
XR1 A middle body rhigh w=5e-07 l=3.275e-06 m=1 b=0
XR3 middle B body rhigh w=5e-07 l=3.275e-06 m=1 b=0
XR2 body VSS VSS rhigh w=5e-07 l=3.275e-06 m=1 b=0
.ends
.end
