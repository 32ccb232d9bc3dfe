# inner diameter 34.09 um, just below the PCell's least 34.095 um for w = 3 um, s = 2.1 um, two turns
cell      = "d_past"
device_um = 60.0
corner    = "tt"
temp      = 27.0

[inductor]
w_um = 3.0
s_um = 2.1
d_um = 34.09
nr_r = 2
