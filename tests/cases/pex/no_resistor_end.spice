* ============================================================================
* no_resistor_end.spice    wired net S whose port node has only a capacitor
* ============================================================================
.SUBCKT cell body G S VDD D VSS
X$4 D.P0.nSD \$3 S.P0.nSD body sg13_lv_nmos w=2e-06 l=1.3e-07
Rext_3 D D.$378.Metal4 0.0099
Rext_4 D.$378.Metal4 D.P0.nSD 17
Rext_6 S.$320.Metal4 S.P0.nSD 17
Cext_1 S VSS 0.5f
.ENDS cell
