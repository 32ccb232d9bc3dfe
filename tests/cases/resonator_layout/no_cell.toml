# ============================================================================
# no_cell.toml    tuning file without resonator_w60
# ============================================================================

[[resonator]]
cell          = "resonator_w20"
device_um     = 20.0
corner        = "tt"
temp          = 27.0
w_um          = 3.0
s_um          = 2.1
d_um          = 36.0
nr_r          = 2
cap_um        = 3.505
