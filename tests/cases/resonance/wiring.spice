* ============================================================================
* wiring.spice    an extracted resonator with 3.75 fF of wiring at P
* ============================================================================
* Hand sum at P: 1.5 (P first) + 0.25 (P second) + 2 (continued) = 3.75 fF.
* C3 joins two pieces of P, C4 misses P, and the capacitors outside the cell
* or in the other cell are left out.

C9 P VSS 32f

.subckt wiring P N VSS
X1 P N VSS inductor2 w=3e-06 s=2.1e-06 d=3.6e-05 nr_r=2
X2 P.P0.MIM N.P0.Metal5 cap_cmim w=3.505e-06 l=3.505e-06 m=1
C1 P VSS 1.5f
C2 N.$3.Metal5 P.$4.TopMetal1 0.25f
C3 P.$4.TopMetal1 P 4f
C4 N VSS 8f
C5 VSS
+ p 0.002p
R1 P P.$4.TopMetal1 0.5
.ends wiring

.subckt other P N VSS
C1 P VSS 16f
.ends other
