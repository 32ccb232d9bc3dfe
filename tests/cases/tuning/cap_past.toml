# a cap_cmim of 1.135 um, one grid step below its least 1.14 um
[[resonator]]
cell   = "resonator_w60"
w_um   = 3.0
s_um   = 2.1
d_um   = 36.0
nr_r   = 2
cap_um = 1.135
