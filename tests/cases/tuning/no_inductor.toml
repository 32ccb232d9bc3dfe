# a request without its [inductor] table
cell      = "no_inductor"
device_um = 60.0
corner    = "tt"
temp      = 27.0
w_um      = 3.0
s_um      = 2.1
d_um      = 36.0
nr_r      = 2
