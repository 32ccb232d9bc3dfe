# a fitted point without its coff line

[[point]]
corner      = "tt"
temp        = -40
vdd         = 1.2
ron         = {slope = 601.2187, fixed = -0.006598313, residual = 0.001879581}
xon         = {slope = -27.19237, fixed = -0.004202365, residual = 0.0004549587}
goff        = {slope = -0.02029038, fixed = -17.23616, residual = 0.3353487}
cterm_on_d  = {slope = 0.171238, fixed = 0.6469552, residual = 0.06833353}
cterm_on_s  = {slope = 0.1704082, fixed = 1.191325, residual = 0.05378728}
gterm_on_d  = {slope = 0.03240132, fixed = 40.10526, residual = 0.5394737}
gterm_on_s  = {slope = 0.02878289, fixed = 40.43158, residual = 0.4868421}
cterm_off_d = {slope = 0.1721405, fixed = 0.6424649, residual = 0.06904822}
cterm_off_s = {slope = 0.1713022, fixed = 1.186324, residual = 0.05444291}
gterm_off_d = {slope = 0.04197081, fixed = 34.27787, residual = 0.6866776}
gterm_off_s = {slope = 0.03897837, fixed = 34.68814, residual = 0.6491513}
