# a request whose cell is not the file's name
cell      = "resonator_w60"
device_um = 60.0
corner    = "tt"
temp      = 27.0

[inductor]
w_um = 3.0
s_um = 2.1
d_um = 36.0
nr_r = 2
