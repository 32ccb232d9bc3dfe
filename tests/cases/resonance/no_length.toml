# a lead pair without its length
[[lead]]
name       = "coil"
where      = "inductor"
metal      = "TopMetal1"
width_um   = 3.0
spacing_um = 5.1
