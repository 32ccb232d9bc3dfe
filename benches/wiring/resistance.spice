switch cell resistance from D to S with the device on
* ============================================================================
* resistance.spice    DC resistance of one switch cell
* ============================================================================

@HEADER@
.include @NETLIST@

X1   d    s    g    vdd  0  @CELL@
ID   0    d    dc   @CURRENT@
VS   s    0    0
VG   g    0    @GATE@
VDD  vdd  0    @SUPPLY@
.nodeset v(x1.body)=0

* An extracted net can hang on capacitors alone. ngspice then finds the
* operating point only by a transient op, which put R 1 % off on a trial
* extraction, so every node gets 1 Tohm to ground.
.option rshunt=1e12

.control
op
echo "body = $&v(x1.body)"
echo "v_d = $&v(d)"
.endc

.end
