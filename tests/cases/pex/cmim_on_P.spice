* ============================================================================
* cmim_on_P.spice    cap_cmim terminal on the bare port P
* ============================================================================
.SUBCKT cell P N VSS
X$1 P N VSS inductor2 w=3e-06 s=2.097e-06 d=3.6026e-05 nr_r=2
X$2 P N.P0.Metal5 cap_cmim w=3.505e-06 l=3.505e-06 m=1
Rext_1 N N.$15.TopMetal1 0.01302
Rext_2 N.$0.Metal5 N.$15.TopMetal1 2.2
Rext_3 N.$0.Metal5 N.P0.Metal5 0.0843154091392
Rext_4 P P.$4.TopMetal1 0.01932
Rext_5 P.$0.MIM P.$4.TopMetal1 2.2
Rext_6 P.$0.MIM P.P0.MIM 2.40899286733
Cext_1 N P 0.0387319f
Cext_2 N VSS 0.193937f
Cext_3 P VSS 0.0111308f
.ENDS cell
