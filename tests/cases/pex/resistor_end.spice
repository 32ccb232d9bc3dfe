* ============================================================================
* resistor_end.spice    port VSS on a conducting end of the body resistor
* ============================================================================
.SUBCKT cell body G S VDD D VSS
X$1 body VDD VSS isolbox w=1.138e-05 l=9.7e-06
X$2 VSS body VSS rhigh w=5e-07 l=3.275e-06 ps=0 b=0 m=1
Rext_2 body body.$1.Metal1 6.67
Rext_8 VSS VSS.$1.Metal1 6.67
.ENDS cell
