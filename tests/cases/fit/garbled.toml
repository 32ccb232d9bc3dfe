# a limits file cut off in a table header
[[corner]
name = "tt"
