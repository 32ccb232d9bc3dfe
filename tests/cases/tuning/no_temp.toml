# a request without a temperature
cell      = "no_temp"
device_um = 60.0
corner    = "tt"

[inductor]
w_um = 3.0
s_um = 2.1
d_um = 36.0
nr_r = 2
