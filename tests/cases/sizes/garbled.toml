# a size file cut off in the middle of a line
cell         = "garbled"
width_um     = 20.0
fingers      = [10
