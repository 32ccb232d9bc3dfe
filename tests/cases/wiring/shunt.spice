* ============================================================================
* shunt.spice    10 ohm tee with 100 ohm to VSS
* ============================================================================
* By hand: R = 10 + 10 || 100 = 19.0909 ohm from D to S with S grounded.
* ABCD of the tee with Z0 = 50 ohm: A = D = 1.1, B = 21 ohm, C = 10 mS, so
* S21 = 2 / (A + B / Z0 + C Z0 + D) = 2 / 3.12 and the loss is 3.8625 dB.

.subckt shunt D S G VDD VSS
R1  D     m    10
R2  m     S    10
R3  m     VSS  100
RB  body  VSS  10k
.ends
