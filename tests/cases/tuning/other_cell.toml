# a tuning file that holds another resonator only
[[resonator]]
cell   = "resonator_w20"
w_um   = 3.0
s_um   = 2.1
d_um   = 36.0
nr_r   = 2
cap_um = 3.505
