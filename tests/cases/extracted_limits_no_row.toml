kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_3p30V_25C"
process = "tt"
vdd = 1.2
temp = 25
params = {vcc = 3.3}

[[corner]]
name = "slow_1p08V_3p00V_125C"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vcc = 3.0}

[[corner]]
name = "fast_1p32V_3p60V_m40C"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vcc = 3.6}

[[spec]]
name = "vce_agreement"
figure = "prbs_magic.vce_max_diff_pct"
max = 15
unit = "%"
cell = "ufp_doubler"
