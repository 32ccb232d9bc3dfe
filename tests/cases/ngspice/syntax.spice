resistor divider with an unclosed brace
* ============================================================================
* syntax.spice    divider that ngspice refuses to read
* ============================================================================

V1  in   0  1
R1  in   out  1k
R2  out  0    {3k

.control
op
echo "vout = $&v(out)"
.endc

.end
