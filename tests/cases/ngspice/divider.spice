resistor divider, 1 V over 1k and 3k
* ============================================================================
* divider.spice    divider that prints its output
* ============================================================================

V1  in   0  1
R1  in   out  1k
R2  out  0    3k

.control
op
echo "vout = $&v(out)"
.endc

.end
