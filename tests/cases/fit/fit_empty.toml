# a fit file with its device table and no point

[device]
model        = "sg13_lv_nmos"
length_um    = 0.13
finger_um    = 2.0
gate_res_ohm = 10000.0
body_res_ohm = 10000.0
frequency_hz = 3.9e+10
widths_um    = [16.0, 48.0, 96.0]

