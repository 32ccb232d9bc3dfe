one switch device between 50 ohm ports, S parameters from 37 to 41 GHz
* ============================================================================
* device_sp.spice    S parameters of one drawn switch device
* ============================================================================

HEADER
.include NETLIST

X1   p1  p2  g  vdd  0  CELL
V1   p1  0   dc 0 ac 1 portnum 1 z0 50
V2   p2  0   dc 0 ac 0 portnum 2 z0 50
VG   g   0   GATE
VDD  vdd 0   SUPPLY
.nodeset v(x1.body)=0

.control
op
echo "body_x1 = $&v(x1.body)"
sp lin 9 37e9 41e9
SP_PRINT
.endc

.end
