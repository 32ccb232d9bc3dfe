resistor divider with a resistor lacking its value
* ============================================================================
* dropped_line.spice    divider whose lower resistor is dropped
* ============================================================================

V1  in   0  1
R1  in   out  1k
R2  out  0

.control
op
echo "vout = $&v(out)"
.endc

.end
