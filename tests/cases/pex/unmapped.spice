* ============================================================================
* unmapped.spice    a device the port check has no terminals for
* ============================================================================
.SUBCKT cell D S G VDD VSS
X$1 D S VSS mystery_device w=1e-06
Rext_1 D D.$1.Metal1 1
.ENDS cell
