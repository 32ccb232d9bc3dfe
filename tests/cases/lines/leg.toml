# lines of the leg cell in leg_schematic.spice and leg_extracted.spice
cell = "tr_switch"

[[line]]
name          = "ant"
kind          = "line"
metal         = "TopMetal2"
length_um     = 120.0
width_um      = 10.0
spacing_um    = 0.0
inductance_ph = 100.0
terminals     = ["ANT"]

[[line]]
name          = "leg"
kind          = "lead"
metal         = "TopMetal2"
length_um     = 240.0
width_um      = 3.0
spacing_um    = 0.0
inductance_ph = 200.0
terminals     = ["XR.A"]

[[line]]
name          = "middle"
kind          = "lead"
metal         = "TopMetal1"
length_um     = 60.0
width_um      = 3.0
spacing_um    = 0.0
inductance_ph = 50.0
terminals     = ["XR.XR1.2"]
