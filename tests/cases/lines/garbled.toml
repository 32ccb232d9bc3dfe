# a lines file cut off in the middle of its second table
cell = "tr_switch"

[[line]]
name          = "ant"
kind          = "line"
metal         = "TopMetal2"
length_um     = 240.0
width_um      = 10.0
spacing_um    = 0.0
inductance_ph = 197.8
terminals     = ["ANT"]

[[line]
name          = "branch_tx"
kind          = "lead
