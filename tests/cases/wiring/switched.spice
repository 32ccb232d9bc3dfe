* ============================================================================
* switched.spice    gate-driven conductance, 10 ohm at 1.2 V on G
* ============================================================================
* B1 conducts V(G, VSS) / 12 siemens, beside 1 Mohm. At tt (1.2 V on G) this
* is 10 ohm || 1 Mohm, and with G at 0 V only the 1 Mohm is left, so by hand
* the losses are 20 log10(1 + 9.9999 / 100) = 0.82784 dB on and
* 20 log10(1 + 1e6 / 100) = 80.00087 dB off. An ideal switch element would
* not do here because it stays open in the S-parameter analysis.

.subckt switched D S G VDD VSS
B1  D     S    I = v(D, S) * v(G, VSS) / 12
R1  D     S    1meg
RB  body  VSS  10k
.ends
