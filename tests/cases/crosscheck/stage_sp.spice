one receive stage between 50 ohm ports, S parameters from 37 to 41 GHz
* ============================================================================
* stage_sp.spice    series device and grounded shunt device
* ============================================================================

HEADER
.include SERIES_NETLIST
.include SHUNT_NETLIST

* series device from port 1 to the stage node, shunt device from there to ground
X1   p1  p2  gs  vdd  0  SERIES_CELL
X2   p2  0   gp  vdd  0  SHUNT_CELL
V1   p1  0   dc 0 ac 1 portnum 1 z0 50
V2   p2  0   dc 0 ac 0 portnum 2 z0 50
VGS  gs  0   SERIES_GATE
VGP  gp  0   SHUNT_GATE
VDD  vdd 0   SUPPLY
.nodeset v(x1.body)=0 v(x2.body)=0

.control
op
echo "body_x1 = $&v(x1.body)"
echo "body_x2 = $&v(x2.body)"
sp lin 9 37e9 41e9
SP_PRINT
.endc

.end
