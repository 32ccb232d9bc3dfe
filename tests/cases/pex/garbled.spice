* ============================================================================
* garbled.spice    an element kind that kpex does not write
* ============================================================================
.SUBCKT cell D S G VDD VSS
Rext_1 D D.$1.Metal1 1
L1 D S 1n
.ENDS cell
