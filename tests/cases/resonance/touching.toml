# a lead pair whose bars touch, spacing equal to width
[[lead]]
name       = "coil"
where      = "inductor"
metal      = "TopMetal1"
length_um  = 30.0
width_um   = 3.0
spacing_um = 3.0
