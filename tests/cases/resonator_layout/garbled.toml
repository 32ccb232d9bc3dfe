# ============================================================================
# garbled.toml    tuning file cut off in the middle of a line
# ============================================================================

[[resonator]]
cell          = "resonator_w60"
w_um          = [3.0
