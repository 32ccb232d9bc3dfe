# a lead pair on a metal without a thickness in the model
[[lead]]
name       = "coil"
where      = "inductor"
metal      = "Metal9"
length_um  = 30.0
width_um   = 3.0
spacing_um = 5.1
