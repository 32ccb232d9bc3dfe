# a request cut off in the middle of its inductor table
cell      = "garbled"
device_um = 60.0
corner    = "tt"
temp      = 27.0

[inductor
w_um = 3.0
