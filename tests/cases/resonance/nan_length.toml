# a lead pair whose length is not a number
[[lead]]
name       = "coil"
where      = "inductor"
metal      = "TopMetal1"
length_um  = nan
width_um   = 3.0
spacing_um = 5.1
