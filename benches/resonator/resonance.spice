resonator cell alone and across the off switch device
* ============================================================================
* resonance.spice    parallel resonance of one resonator cell
* ============================================================================

@HEADER@
.include @MODEL@
.include @RESONATOR@
.include @DEVICE@

* Resonator alone, N and the substrate at ground
XR1  p1   0    0    @RESCELL@
V1   p1   0    dc 0 ac 1

* Off device alone, source, gate and substrate at ground
XD2  p2   0    0    vdd  0  @DEVCELL@
V2   p2   0    dc 0 ac 1

* Resonator across the off device
XR3  p3   0    0    @RESCELL@
XD3  p3   0    0    vdd  0  @DEVCELL@
V3   p3   0    dc 0 ac 1

VDD  vdd  0    @SUPPLY@
.nodeset v(xd2.body)=0 v(xd3.body)=0

* Extracted nets can hang on capacitors alone, so every node gets 1 Tohm
.option rshunt=1e12

.control
op
echo "body_alone = $&v(xd2.body)"
echo "body_tuned = $&v(xd3.body)"
ac lin @POINTS@ @START@ @STOP@
let b_alone = imag(-i(v1))
let b_device = imag(-i(v2))
let b_tuned = imag(-i(v3))
meas ac alone_hz when b_alone=0 cross=1
meas ac tuned_hz when b_tuned=0 cross=1
meas ac device_s find b_device at=@FREQUENCY@
.endc

.end
