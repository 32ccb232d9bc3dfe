# a tuning file that holds resonator_w60 twice
[[resonator]]
cell   = "resonator_w60"
w_um   = 3.0
s_um   = 2.1
d_um   = 36.0
nr_r   = 2
cap_um = 3.505

[[resonator]]
cell   = "resonator_w60"
w_um   = 3.0
s_um   = 2.1
d_um   = 40.0
nr_r   = 2
cap_um = 3.0
