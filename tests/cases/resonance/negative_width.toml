# a lead pair of negative width
[[lead]]
name       = "coil"
where      = "inductor"
metal      = "TopMetal1"
length_um  = 30.0
width_um   = -1.0
spacing_um = 5.1
