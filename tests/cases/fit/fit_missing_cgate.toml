# a fitted point without its cgate_on line

[[point]]
corner      = "tt"
temp        = 27
vdd         = 1.2
ron         = {slope = 660.0145, fixed = -0.008467841, residual = 0.002431468}
xon         = {slope = -31.31775, fixed = 0.0003123585, residual = 0.0008831645}
coff        = {slope = 0.2104095, fixed = -0.02958521, residual = 0.02616928}
goff        = {slope = -0.01299729, fixed = -18.91124, residual = 0.2178355}
cterm_on_d  = {slope = 0.2097146, fixed = 0.5011104, residual = 0.05715939}
cterm_on_s  = {slope = 0.2091015, fixed = 1.134968, residual = 0.04695178}
gterm_on_d  = {slope = 0.01776316, fixed = 45.45263, residual = 0.3947368}
gterm_on_s  = {slope = 0.01644737, fixed = 45.58947, residual = 0.4210526}
cterm_off_d = {slope = 0.2114215, fixed = 0.4962894, residual = 0.0579949}
cterm_off_s = {slope = 0.2108015, fixed = 1.12955, residual = 0.04769601}
gterm_off_d = {slope = 0.0271315, fixed = 37.72659, residual = 0.4426513}
gterm_off_s = {slope = 0.02572558, fixed = 37.9272, residual = 0.4265197}
cgate_off   = {slope = 0.908465, fixed = 1.214898, residual = 0.0006345256}
