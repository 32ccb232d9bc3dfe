# a request that gives the device width as text
cell      = "device_text"
device_um = "60"
corner    = "tt"
temp      = 27.0

[inductor]
w_um = 3.0
s_um = 2.1
d_um = 36.0
nr_r = 2
