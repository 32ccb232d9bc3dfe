# the committed fit cut off inside the ron table of tt 27 C

[device]
model        = "sg13_lv_nmos"
length_um    = 0.13
finger_um    = 2.0
gate_res_ohm = 10000.0
body_res_ohm = 10000.0
frequency_hz = 3.9e+10
widths_um    = [16.0, 48.0, 96.0]

[[point]]
corner      = "tt"
temp        = -40
vdd         = 1.2
ron         = {slope = 601.2928, fixed = -0.006029357, residual = 0.001744803}
xon         = {slope = -26.17988, fixed = 0.0004219066, residual = 0.0007683593}
coff        = {slope = 0.2128403, fixed = -0.02431527, residual = 0.02552547}
goff        = {slope = -0.01134276, fixed = -16.40115, residual = 0.1866447}
cterm_on_d  = {slope = 0.2032592, fixed = 0.4907277, residual = 0.05590827}
cterm_on_s  = {slope = 0.2026764, fixed = 1.094455, residual = 0.0460121}
gterm_on_d  = {slope = 0.02203947, fixed = 38.95789, residual = 0.1842105}
gterm_on_s  = {slope = 0.02072368, fixed = 39.09474, residual = 0.2105263}
cterm_off_d = {slope = 0.2045285, fixed = 0.4840175, residual = 0.05645973}
cterm_off_s = {slope = 0.2039359, fixed = 1.087479, residual = 0.04660652}
gterm_off_d = {slope = 0.02324408, fixed = 32.72182, residual = 0.3791184}
gterm_off_s = {slope = 0.02206891, fixed = 32.89006, residual = 0.3656842}
cgate_on    = {slope = 1.615768, fixed = 1.231641, residual = 0.009109526}
cgate_off   = {slope = 0.9168109, fixed = 1.21529, residual = 0.0008690698}

[[point]]
corner      = "tt"
temp        = 27
vdd         = 1.2
ron         = {slope = 660.0145
