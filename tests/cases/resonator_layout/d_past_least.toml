# ============================================================================
# d_past_least.toml    inductor2 d one grid step below its least
# ============================================================================
# The least d of the PCell for w = 3 um, s = 2.1 um and two turns is 34.095 um.

[[resonator]]
cell          = "resonator_w60"
device_um     = 60.0
corner        = "tt"
temp          = 27.0
w_um          = 3.0
s_um          = 2.1
d_um          = 34.09
nr_r          = 2
cap_um        = 3.505
