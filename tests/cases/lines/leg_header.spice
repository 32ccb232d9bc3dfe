* ============================================================================
* leg_header.spice    corner header with a plain resistor for rhigh
* ============================================================================
* The kit's rhigh is replaced by an ideal resistor of value r, so the
* impedance of the leg can be worked out by hand.
.temp 27
.param vdd=1.0
.subckt rhigh 1 2 bn r=1k
R1 1 2 {r}
.ends rhigh
