* ============================================================================
* drain_terminal.spice    port D on the first finger's drain
* ============================================================================
.SUBCKT cell body G S VDD D VSS
X$1 body VDD VSS isolbox w=1.138e-05 l=9.7e-06
X$4 D \$3 S.P0.nSD body sg13_lv_nmos w=2e-06 l=1.3e-07
Rext_3 S S.$320.Metal4 0.00814
Rext_4 S.$320.Metal4 S.P0.nSD 17
Rext_6 D D.$0.Metal1 17
Cext_1 D VSS 0.5f
.ENDS cell
