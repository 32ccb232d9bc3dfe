# inner diameter 34.1 um, the first step on the 0.01 um grid above the PCell's least 34.095 um
cell      = "d_inside"
device_um = 60.0
corner    = "tt"
temp      = 27.0

[inductor]
w_um = 3.0
s_um = 2.1
d_um = 34.1
nr_r = 2
