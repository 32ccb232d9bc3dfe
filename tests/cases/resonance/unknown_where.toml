# a lead pair placed nowhere the model knows
[[lead]]
name       = "coil"
where      = "coil"
metal      = "TopMetal1"
length_um  = 30.0
width_um   = 3.0
spacing_um = 5.1
