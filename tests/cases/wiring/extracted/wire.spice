* ============================================================================
* wire.spice    the wire cell with 2.5 ohm and 7.25 fF of wiring
* ============================================================================
* Hand sums: 10 + 1.5 + 1 = 12.5 ohm from D to S, and
* 1.5 + 2.25 + 3 + 0.5 = 7.25 fF over the four capacitors.

.SUBCKT wire D S G VDD VSS
R1  D     n1   1.5
R2  n1    n2   10
R3  n2    S    1
RB  body  VSS  10k
* C9 D S 1p stays out of the sum
C1  D     VSS  1.5f
C2  n1    VSS  0.00225p
C3  n2    0    3e-15
C4  S     VSS
+ 0.5fF
.ENDS wire
