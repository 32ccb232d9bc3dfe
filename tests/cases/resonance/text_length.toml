# a lead pair whose length is given as text
[[lead]]
name       = "coil"
where      = "inductor"
metal      = "TopMetal1"
length_um  = "30"
width_um   = 3.0
spacing_um = 5.1
