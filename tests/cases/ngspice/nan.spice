resistor divider with a figure of inf - inf
* ============================================================================
* nan.spice    divider that prints a nan figure
* ============================================================================

V1  in   0  1
R1  in   out  1k
R2  out  0    3k

.control
op
let big   = 1e308 * 1e308
let ratio = big - big
echo "vout = $&v(out)"
echo "ratio = $&ratio"
.endc

.end
