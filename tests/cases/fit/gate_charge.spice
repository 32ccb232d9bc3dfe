one switch device stepped at its gate, drain and source at 0 V
* ============================================================================
* gate_charge.spice    gate charge of one switch device after a step
* ============================================================================

@HEADER@
.include @NETLIST@

X1   d    s    g    vdd  0  @CELL@
VD   d    0    0
VS   s    0    0
VG   g    0    pwl(0 @GATE@ @START@ @GATE@ @EDGE@ @TOP@)
VDD  vdd  0    @SUPPLY@
.nodeset v(x1.body)=0

.control
op
echo "body_x1 = $&v(x1.body)"
tran 5p @STOP@ 0 50p
let ig = -i(vg)
meas tran charge integ ig from=@START@ to=@STOP@
meas tran leak find ig at=@STOP@
.endc

.end
