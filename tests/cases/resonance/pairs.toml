# two lead pairs in the inductor's branch and one in series with the tank
[[lead]]
name       = "coil"
where      = "inductor"
metal      = "TopMetal2"
length_um  = 20.0
width_um   = 2.0
spacing_um = 5.0

[[lead]]
name       = "cap"
where      = "inductor"
metal      = "TopMetal1"
length_um  = 8.0
width_um   = 3.0
spacing_um = 5.1

[[lead]]
name       = "ports"
where      = "tank"
metal      = "TopMetal1"
length_um  = 10.0
width_um   = 3.0
spacing_um = 6.0
