# good.toml    made-up fit_drawn.toml, one point of tt at 27 C

[device]
model        = "sg13_lv_nmos"
pre_layout   = 0
length_um    = 0.13
finger_um    = 2.0
gate_res_ohm = 10000.0
body_res_ohm = 10000.0
frequency_hz = 3.9e+10
widths_um    = [16.0, 48.0, 96.0]
ports        = ["d", "s", "r", "b", "g"]

[[point]]
corner   = "tt"
temp     = 27
vdd      = 1.2
r_on_ds  = {slope = 661.0, fixed = 0.0, residual = 0.0}
x_on_ds  = {slope = 9.0, fixed = 0.0, residual = 0.0}
c_on_dr  = {slope = 0.01, fixed = 0.02, residual = 0.0}
g_on_dr  = {slope = -0.001, fixed = -0.2, residual = 0.0}
c_on_db  = {slope = 0.25, fixed = 0.03, residual = 0.0}
g_on_db  = {slope = -0.017, fixed = -0.013, residual = 0.0}
c_on_dg  = {slope = 0.54, fixed = 0.4, residual = 0.0}
g_on_dg  = {slope = 3.5, fixed = 5.3, residual = 0.0}
c_on_sr  = {slope = 0.012, fixed = 0.025, residual = 0.0}
g_on_sr  = {slope = -0.0012, fixed = -0.25, residual = 0.0}
c_on_sb  = {slope = 0.251, fixed = 0.72, residual = 0.0}
g_on_sb  = {slope = -0.018, fixed = -0.014, residual = 0.0}
c_on_sg  = {slope = 0.53, fixed = 0.41, residual = 0.0}
g_on_sg  = {slope = 3.4, fixed = 5.2, residual = 0.0}
c_on_rb  = {slope = 1.86, fixed = 35.6, residual = 0.0}
g_on_rb  = {slope = 0.002, fixed = 0.006, residual = 0.0}
c_on_rg  = {slope = 0.003, fixed = 0.01, residual = 0.0}
g_on_rg  = {slope = 0.0005, fixed = 0.002, residual = 0.0}
c_on_bg  = {slope = 0.0054, fixed = 0.02, residual = 0.0}
g_on_bg  = {slope = 0.035, fixed = 0.026, residual = 0.0}
c_on_d0  = {slope = 0.0001, fixed = 0.11, residual = 0.0}
g_on_d0  = {slope = 0.05, fixed = 0.3, residual = 0.0}
c_on_s0  = {slope = 5e-05, fixed = 0.12, residual = 0.0}
g_on_s0  = {slope = 0.04, fixed = 0.35, residual = 0.0}
c_on_r0  = {slope = 0.294, fixed = 19.3, residual = 0.0}
g_on_r0  = {slope = -0.07, fixed = 4.0, residual = 0.0}
c_on_b0  = {slope = 0.0002, fixed = 0.203, residual = 0.0}
g_on_b0  = {slope = 0.001, fixed = 91.9, residual = 0.0}
c_on_g0  = {slope = 0.0003, fixed = 0.204, residual = 0.0}
g_on_g0  = {slope = 0.002, fixed = 92.0, residual = 0.0}
c_off_ds = {slope = 0.003, fixed = 0.01, residual = 0.0}
g_off_ds = {slope = -0.0136, fixed = -1.4, residual = 0.0}
c_off_dr = {slope = 0.011, fixed = 0.021, residual = 0.0}
g_off_dr = {slope = -0.0011, fixed = -0.21, residual = 0.0}
c_off_db = {slope = 0.225, fixed = 0.032, residual = 0.0}
g_off_db = {slope = -0.105, fixed = -0.149, residual = 0.0}
c_off_dg = {slope = 0.282, fixed = 0.398, residual = 0.0}
g_off_dg = {slope = 1.06, fixed = 2.97, residual = 0.0}
c_off_sr = {slope = 0.013, fixed = 0.026, residual = 0.0}
g_off_sr = {slope = -0.0013, fixed = -0.26, residual = 0.0}
c_off_sb = {slope = 0.226, fixed = 0.719, residual = 0.0}
g_off_sb = {slope = -0.106, fixed = -0.15, residual = 0.0}
c_off_sg = {slope = 0.283, fixed = 0.399, residual = 0.0}
g_off_sg = {slope = 1.07, fixed = 2.98, residual = 0.0}
c_off_rb = {slope = 1.861, fixed = 35.7, residual = 0.0}
g_off_rb = {slope = 0.0021, fixed = 0.0061, residual = 0.0}
c_off_rg = {slope = 0.004, fixed = 0.011, residual = 0.0}
g_off_rg = {slope = 0.0006, fixed = 0.0021, residual = 0.0}
c_off_bg = {slope = 0.062, fixed = 0.021, residual = 0.0}
g_off_bg = {slope = 0.234, fixed = 0.297, residual = 0.0}
c_off_d0 = {slope = 6e-05, fixed = 0.108, residual = 0.0}
g_off_d0 = {slope = 0.06, fixed = 0.31, residual = 0.0}
c_off_s0 = {slope = 4e-05, fixed = 0.11, residual = 0.0}
g_off_s0 = {slope = 0.05, fixed = 0.36, residual = 0.0}
c_off_r0 = {slope = 0.295, fixed = 19.4, residual = 0.0}
g_off_r0 = {slope = -0.071, fixed = 4.1, residual = 0.0}
c_off_b0 = {slope = 0.00021, fixed = 0.205, residual = 0.0}
g_off_b0 = {slope = 0.0011, fixed = 91.8, residual = 0.0}
c_off_g0 = {slope = 0.00031, fixed = 0.206, residual = 0.0}
g_off_g0 = {slope = 0.0021, fixed = 91.7, residual = 0.0}
