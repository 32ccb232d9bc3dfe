switch cell S parameters between ports at D and S
* ============================================================================
* sparam.spice    S21 of one switch cell at one frequency
* ============================================================================

@HEADER@
.include @NETLIST@

X1   p1   p2   g    vdd  0  @CELL@
V1   p1   0    dc 0 ac 1 portnum 1 z0 @Z0@
V2   p2   0    dc 0 ac 0 portnum 2 z0 @Z0@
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
sp lin 1 @FREQUENCY@ @FREQUENCY@
let part = real(S_2_1)
echo "s21_re = $&part"
let part = imag(S_2_1)
echo "s21_im = $&part"
.endc

.end
