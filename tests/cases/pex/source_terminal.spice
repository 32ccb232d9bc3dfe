* ============================================================================
* source_terminal.spice    port S on the first finger's source
* ============================================================================
.SUBCKT cell body G S VDD D VSS
X$1 body VDD VSS isolbox w=1.138e-05 l=9.7e-06
X$4 D.P0.nSD \$3 S body sg13_lv_nmos w=2e-06 l=1.3e-07
Rext_3 D D.$378.Metal4 0.0099
Rext_4 D.$378.Metal4 D.P0.nSD 17
Rext_6 S S.$0.Metal1 17
Cext_1 S VSS 0.5f
.ENDS cell
