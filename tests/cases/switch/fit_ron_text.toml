# the committed fit with the ron slope of ss 27 C given as text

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
cgate_on    = {slope = 1.597543, fixed = 1.233091, residual = 0.009633062}
cgate_off   = {slope = 0.908465, fixed = 1.214898, residual = 0.0006345256}

[[point]]
corner      = "tt"
temp        = 125
vdd         = 1.2
ron         = {slope = 801.031, fixed = -0.0160147, residual = 0.004590171}
xon         = {slope = -45.7947, fixed = -0.001016502, residual = 0.0009651942}
coff        = {slope = 0.2087207, fixed = -0.04843938, residual = 0.02839659}
goff        = {slope = -0.004258882, fixed = -23.41813, residual = 0.2876974}
cterm_on_d  = {slope = 0.2227406, fixed = 0.540985, residual = 0.06203767}
cterm_on_s  = {slope = 0.2220491, fixed = 1.234089, residual = 0.05054136}
gterm_on_d  = {slope = 0.02121711, fixed = 57.16842, residual = 0.5131579}
gterm_on_s  = {slope = 0.01990132, fixed = 57.30526, residual = 0.5394737}
cterm_off_d = {slope = 0.2251631, fixed = 0.5394485, residual = 0.06315401}
cterm_off_s = {slope = 0.2244643, fixed = 1.231551, residual = 0.05149661}
gterm_off_d = {slope = 0.03598339, fixed = 46.70155, residual = 0.5853947}
gterm_off_s = {slope = 0.03399868, fixed = 46.98334, residual = 0.5622763}
cgate_on    = {slope = 1.572734, fixed = 1.235017, residual = 0.0101566}
cgate_off   = {slope = 0.9022345, fixed = 1.214511, residual = 0.0003978874}

[[point]]
corner      = "ss"
temp        = -40
vdd         = 1.08
ron         = {slope = 781.9426, fixed = -0.00855403, residual = 0.002372955}
xon         = {slope = -42.8881, fixed = -0.0007052708, residual = 0.0009568825}
coff        = {slope = 0.2093281, fixed = -0.0380318, residual = 0.02747893}
goff        = {slope = -0.009493092, fixed = -13.29597, residual = 0.1562632}
cterm_on_d  = {slope = 0.2130481, fixed = 0.5205526, residual = 0.06004287}
cterm_on_s  = {slope = 0.2123982, fixed = 1.169965, residual = 0.04927145}
gterm_on_d  = {slope = 0.01710526, fixed = 31.42105, residual = 0.1578947}
gterm_on_s  = {slope = 0.01578947, fixed = 31.55789, residual = 0.1842105}
cterm_off_d = {slope = 0.2146947, fixed = 0.5157759, residual = 0.06099597}
cterm_off_s = {slope = 0.2140426, fixed = 1.164497, residual = 0.05003662}
gterm_off_d = {slope = 0.01945641, fixed = 26.52306, residual = 0.3174342}
gterm_off_s = {slope = 0.01844753, fixed = 26.66733, residual = 0.3059868}
cgate_on    = {slope = 1.544317, fixed = 1.225753, residual = 0.006722202}
cgate_off   = {slope = 0.8825038, fixed = 1.215796, residual = 0.001122461}

[[point]]
corner      = "ss"
temp        = 27
vdd         = 1.08
ron         = {slope = "fast", fixed = -0.01150306, residual = 0.003166688}
xon         = {slope = -48.73343, fixed = -0.001219951, residual = 0.001004217}
coff        = {slope = 0.2070548, fixed = -0.04386061, residual = 0.02826396}
goff        = {slope = -0.01105016, fixed = -15.30456, residual = 0.1819342}
cterm_on_d  = {slope = 0.220203, fixed = 0.5325763, residual = 0.06166449}
cterm_on_s  = {slope = 0.2195257, fixed = 1.214202, residual = 0.0503937}
gterm_on_d  = {slope = 0.015625, fixed = 36.6, residual = 0.25}
gterm_on_s  = {slope = 0.01430921, fixed = 36.73684, residual = 0.2763158}
cterm_off_d = {slope = 0.222265, fixed = 0.5293326, residual = 0.06281197}
cterm_off_s = {slope = 0.2215835, fixed = 1.210065, residual = 0.05136935}
gterm_off_d = {slope = 0.02268799, fixed = 30.52697, residual = 0.3698026}
gterm_off_s = {slope = 0.02148257, fixed = 30.69906, residual = 0.3559737}
cgate_on    = {slope = 1.524582, fixed = 1.223273, residual = 0.00523536}
cgate_off   = {slope = 0.8757011, fixed = 1.215247, residual = 0.0008209044}

[[point]]
corner      = "ss"
temp        = 125
vdd         = 1.08
ron         = {slope = 993.7153, fixed = -0.02077069, residual = 0.005744787}
xon         = {slope = -68.1849, fixed = -0.004266501, residual = 0.0008322709}
coff        = {slope = 0.2057761, fixed = -0.06379128, residual = 0.03073989}
goff        = {slope = -0.0128023, fixed = -18.92611, residual = 0.2390789}
cterm_on_d  = {slope = 0.2342777, fixed = 0.5755223, residual = 0.06708241}
cterm_on_s  = {slope = 0.2335195, fixed = 1.320638, residual = 0.05431887}
gterm_on_d  = {slope = 0.02286184, fixed = 45.84737, residual = 0.3552632}
gterm_on_s  = {slope = 0.02171053, fixed = 46.04211, residual = 0.3157895}
cterm_off_d = {slope = 0.237012, fixed = 0.5753466, residual = 0.06860094}
cterm_off_s = {slope = 0.2362444, fixed = 1.31926, residual = 0.05569242}
gterm_off_d = {slope = 0.02998454, fixed = 37.73696, residual = 0.4866842}
gterm_off_s = {slope = 0.02828289, fixed = 37.97848, residual = 0.4668421}
cgate_on    = {slope = 1.498609, fixed = 1.22102, residual = 0.003853225}
cgate_off   = {slope = 0.8708061, fixed = 1.214756, residual = 0.0005612306}

[[point]]
corner      = "ff"
temp        = -40
vdd         = 1.32
ron         = {slope = 526.195, fixed = -0.005616965, residual = 0.001756485}
xon         = {slope = -20.76808, fixed = 0.001103535, residual = 0.0007832487}
coff        = {slope = 0.217358, fixed = -0.009301436, residual = 0.02322835}
goff        = {slope = -0.01423141, fixed = -21.63106, residual = 0.2359342}
cterm_on_d  = {slope = 0.1925835, fixed = 0.4575135, residual = 0.05104342}
cterm_on_s  = {slope = 0.1920602, fixed = 1.015982, residual = 0.04225338}
gterm_on_d  = {slope = 0.01496711, fixed = 51.76842, residual = 0.5131579}
gterm_on_s  = {slope = 0.01365132, fixed = 51.90526, residual = 0.5394737}
cterm_off_d = {slope = 0.1934121, fixed = 0.4496409, residual = 0.05126303}
cterm_off_s = {slope = 0.1928831, fixed = 1.00792, residual = 0.04248374}
gterm_off_d = {slope = 0.02922155, fixed = 43.16468, residual = 0.4788816}
gterm_off_s = {slope = 0.02780197, fixed = 43.36809, residual = 0.4627105}
cgate_on    = {slope = 1.689549, fixed = 1.271011, residual = 0.02705634}
cgate_off   = {slope = 0.9496723, fixed = 1.214738, residual = 0.0005025946}

[[point]]
corner      = "ff"
temp        = 27
vdd         = 1.32
ron         = {slope = 590.9452, fixed = -0.008301633, residual = 0.002586219}
xon         = {slope = -26.02534, fixed = 0.001281055, residual = 0.0009692106}
coff        = {slope = 0.2146684, fixed = -0.01448417, residual = 0.02373846}
goff        = {slope = -0.0152028, fixed = -24.95733, residual = 0.2766316}
cterm_on_d  = {slope = 0.1985008, fixed = 0.4673249, residual = 0.05209049}
cterm_on_s  = {slope = 0.1979501, fixed = 1.053599, residual = 0.04300513}
gterm_on_d  = {slope = 0.02376645, fixed = 59.91579, residual = 0.4934211}
gterm_on_s  = {slope = 0.02129934, fixed = 60.14737, residual = 0.4802632}
cterm_off_d = {slope = 0.1997926, fixed = 0.4614883, residual = 0.05248193}
cterm_off_s = {slope = 0.1992385, fixed = 1.047357, residual = 0.04331066}
gterm_off_d = {slope = 0.03421398, fixed = 49.79847, residual = 0.5616579}
gterm_off_s = {slope = 0.03251612, fixed = 50.04122, residual = 0.5423026}
cgate_on    = {slope = 1.671646, fixed = 1.29021, residual = 0.03576798}
cgate_off   = {slope = 0.9403123, fixed = 1.214511, residual = 0.0003978874}

[[point]]
corner      = "ff"
temp        = 125
vdd         = 1.32
ron         = {slope = 723.7019, fixed = -0.01608186, residual = 0.004929697}
xon         = {slope = -38.74936, fixed = 0.0008754668, residual = 0.001221712}
coff        = {slope = 0.2124829, fixed = -0.03278506, residual = 0.02565219}
goff        = {slope = 0.03083676, fixed = -30.91941, residual = 0.3684539}
cterm_on_d  = {slope = 0.2106461, fixed = 0.5051118, residual = 0.05635932}
cterm_on_s  = {slope = 0.2100259, fixed = 1.14616, residual = 0.04611412}
gterm_on_d  = {slope = 0.03092105, fixed = 75.28421, residual = 0.6315789}
gterm_on_s  = {slope = 0.04161184, fixed = 75.14737, residual = 0.3552632}
cterm_off_d = {slope = 0.2126884, fixed = 0.5030761, residual = 0.0570375}
cterm_off_s = {slope = 0.2120631, fixed = 1.143326, residual = 0.04661511}
gterm_off_d = {slope = 0.04565189, fixed = 61.67512, residual = 0.7489934}
gterm_off_s = {slope = 0.04324778, fixed = 62.01727, residual = 0.7211382}
cgate_on    = {slope = 1.646873, fixed = 1.312241, residual = 0.04581987}
cgate_off   = {slope = 0.9333037, fixed = 1.214235, residual = 0.0003141216}
