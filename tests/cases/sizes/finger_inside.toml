# finger width 1.995 um, one grid step inside the 2 um limit
cell         = "finger_inside"
width_um     = 19.95
fingers      = 10
gate_res_ohm = 10000.0
body_res_ohm = 10000.0
