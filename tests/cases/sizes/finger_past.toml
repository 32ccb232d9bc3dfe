# finger width 2.005 um, one grid step past the 2 um limit
cell         = "finger_past"
width_um     = 20.05
fingers      = 10
gate_res_ohm = 10000.0
body_res_ohm = 10000.0
