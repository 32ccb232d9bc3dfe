resistor divider printing a figure with a unit
* ============================================================================
* unparsable.spice    divider with a unit after its figure
* ============================================================================

V1  in   0  1
R1  in   out  1k
R2  out  0    3k

.control
op
echo "vout = $&v(out) volt"
.endc

.end
