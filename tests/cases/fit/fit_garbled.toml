# a fit file cut off in a table header
[[point]
corner = "tt"
