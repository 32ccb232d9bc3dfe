resistor divider asking for a node it lacks
* ============================================================================
* control_error.spice    divider with a failing control line
* ============================================================================

V1  in   0  1
R1  in   out  1k
R2  out  0    3k

.control
op
echo "vout = $&v(out)"
let gain = v(nowhere) / v(in)
.endc

.end
