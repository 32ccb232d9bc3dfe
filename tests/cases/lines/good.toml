# lines of the small switch in schematic.spice and extracted.spice
cell      = "tr_switch"
width_um  = 420.5
height_um = 310.0
area_um2  = 130355.0

[[line]]
name          = "ant"
kind          = "line"
metal         = "TopMetal2"
length_um     = 240.0
width_um      = 10.0
spacing_um    = 0.0
inductance_ph = 197.8
terminals     = ["ANT"]

[[line]]
name          = "branch_tx"
kind          = "lead"
metal         = "TopMetal2"
length_um     = 30.0
width_um      = 3.0
spacing_um    = 6.0
inductance_ph = 24.5
terminals     = ["XTS.D"]

[[line]]
name          = "tank_tx"
kind          = "lead"
metal         = "TopMetal2"
length_um     = 30.0
width_um      = 10.0
spacing_um    = 0.0
inductance_ph = 21.0
terminals     = ["XQ.P"]

[[line]]
name          = "ground_tx_shunt"
kind          = "ground"
metal         = "TopMetal1"
length_um     = 20.0
width_um      = 10.0
spacing_um    = 0.0
inductance_ph = 7.35
terminals     = ["XRH.S", "XQ.N"]
