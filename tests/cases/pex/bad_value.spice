* ============================================================================
* bad_value.spice    a capacitor whose value does not parse
* ============================================================================
.SUBCKT cell D S G VDD VSS
Rext_1 D D.$1.Metal1 1
Cext_1 D S one_fF
.ENDS cell
