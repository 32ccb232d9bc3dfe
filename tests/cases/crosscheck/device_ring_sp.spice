one switch device at pre_layout=0 as a five-port of drain, source, ring, body and gate, S parameters from 37 to 41 GHz
* ============================================================================
* device_ring_sp.spice    S parameters of the device as a five-port
* ============================================================================

@HEADER@
.include @NETLIST@

* ports in the order d, s, r, b, g; the cell takes its gate and body last
X1   p1  p2  g  p3  0  p5  p4  @CELL@
V1   p1  0   dc 0        ac 1 portnum 1 z0 50
V2   p2  0   dc 0        ac 0 portnum 2 z0 50
V3   p3  0   dc @SUPPLY@ ac 0 portnum 3 z0 50
V4   p4  0   dc 0        ac 0 portnum 4 z0 50
V5   p5  0   dc @GATE@   ac 0 portnum 5 z0 50
VG   g   0   @GATE@

.control
op
echo "body_x1 = $&v(p4)"
echo "ring_x1 = $&v(p3)"
sp lin 9 37e9 41e9
@SP_PRINT@
.endc

.end
