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

# doubler, klayout-pex netlist, PRBS7 at 10 Gb/s
[[spec]]
name = "vce_max"
figure = "prbs.vce_max_v"
max = 1.6
unit = "V"
reason = "the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
cell = "ufp_doubler"
about = "greatest collector-emitter voltage of any npn13G2 in the slice over the run, at the shipped code and codes 0 and 7"

[[spec]]
name = "vce_max_bvceo_min"
figure = "prbs.vce_max_v"
max = 1.4
unit = "V"
reason = "the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
cell = "ufp_doubler"
stretch = true
about = "the same figure against the least BVCEO of the process specification"

[[spec]]
name = "share_q1"
figure = "prbs.share_q1_pct"
min = 40
max = 60
unit = "%"
reason = "the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
cell = "ufp_doubler"
about = "settled V_CE swing of the lower HBT over the settled output swing"

[[spec]]
name = "share_q2"
figure = "prbs.share_q2_pct"
min = 40
max = 60
unit = "%"
reason = "the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
cell = "ufp_doubler"
about = "settled V_CE swing of the upper HBT over the settled output swing"

[[spec]]
name = "swing"
figure = "prbs.swing_v"
min = 1.2
unit = "V"
reason = "the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
cell = "ufp_doubler"

[[spec]]
name = "swing_stretch"
figure = "prbs.swing_v"
min = 1.6
unit = "V"
reason = "the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
cell = "ufp_doubler"
stretch = true

[[spec]]
name = "vce_on_min"
figure = "prbs.vce_on_min_v"
min = "0.4"
unit = "V"
reason = "the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
cell = "ufp_doubler"
about = "least V_CE of a switched-on npn13G2, settled after three equal bits"

[[spec]]
name = "thermal_rise"
figure = "prbs.thermal_rise_k"
max = 25
unit = "K"
reason = "the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
cell = "ufp_doubler"
about = "greatest rise of any HBT's thermal node over ambient"

[[spec]]
name = "extraction_agreement"
figure = "prbs_magic.vce_max_diff_pct"
max = 15
unit = "%"
cell = "ufp_doubler"
corners = ["typ_1p20V_3p30V_25C"]
reason = "the two extractions are compared at one point, the typical corner; the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
about = "worst V_CE on the Magic netlist against the klayout-pex netlist"

# plain cascode
[[spec]]
name = "cascode_top_share"
figure = "cascode.top_share_pct"
min = 60
unit = "%"
reason = "the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
cell = "ufp_cascode"
about = "the upper HBT of a fixed-base cascode takes most of the swing"

# bank code sweep
[[spec]]
name = "code_match"
figure = "codes.code_error"
max = 0
cell = "ufp_doubler"
corners = ["typ_1p20V_3p30V_25C"]
reason = "the kink-free code is defined at the typical corner; the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
about = "kink-free code found by sweep less the code predicted from 1/(R_h C_h) with extracted values"

[[spec]]
name = "code_interior"
figure = "codes.interior"
min = 1
cell = "ufp_doubler"
corners = ["typ_1p20V_3p30V_25C"]
reason = "the kink-free code is defined at the typical corner; the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
about = "1 when the kink-free code is neither 0 nor 7 and the unclamped prediction lies inside the range"

[[spec]]
name = "skew_monotonic"
figure = "codes.skew_monotonic"
min = 1
cell = "ufp_doubler"
corners = ["typ_1p20V_3p30V_25C"]
reason = "the sweep runs at the typical corner; the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
about = "1 when the main-to-auxiliary skew rises at every code step by at least half the least predicted step"

[[spec]]
name = "codes_vce_max"
figure = "codes.vce_max_v"
max = 1.6
unit = "V"
cell = "ufp_doubler"
corners = ["typ_1p20V_3p30V_25C"]
reason = "the sweep runs at the typical corner; the prbs bench covers the end codes at every corner; the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
about = "greatest V_CE of any npn13G2 at any of the eight codes"

# bias cell
[[spec]]
name = "vcc2_error"
figure = "bias.vcc2_error_mv"
max = 30
unit = "mV"
reason = "the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
cell = "ufp_bias"
about = "magnitude of VCC2 less the level calculation's B_off at that corner"

[[spec]]
name = "ibias_error"
figure = "bias.ibias_error_pct"
max = 3
unit = "%"
reason = "the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
cell = "ufp_bias"
about = "magnitude of IBIAS less the level calculation's tail reference at that corner"

[[spec]]
name = "ibias_mismatch"
figure = "bias.ibias_error_pct"
max = 3
unit = "%"
reason = "the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
cell = "ufp_bias"
samples = 30
statistic = "3sigma"
about = "spread of IBIAS over mismatch"

# data rate
[[spec]]
name = "max_rate"
figure = "rate.max_rate_gbps"
min = 10
unit = "Gb/s"
cell = "ufp_doubler"
corners = ["slow_1p08V_3p00V_125C"]
reason = "the slow corner bounds the rate; the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
about = "highest of 5, 10, 16 and 25 Gb/s with the PRBS7 eye open over 70 % of the swing and of the unit interval"

[[spec]]
name = "max_rate_stretch"
figure = "rate.max_rate_gbps"
min = 25
unit = "Gb/s"
cell = "ufp_doubler"
corners = ["slow_1p08V_3p00V_125C"]
reason = "the slow corner bounds the rate; the pad-ring cells run from iovdd, the corner's vcc, and the ring's vdd rail only passes through them"
stretch = true

# pad-ring cell size
[[spec]]
name = "doubler_height"
figure = "ufp_doubler.height_um"
min = 180
max = 180
unit = "um"
cell = "ufp_doubler"

[[spec]]
name = "doubler_width"
figure = "ufp_doubler.width_um"
max = 80
unit = "um"
cell = "ufp_doubler"

[[spec]]
name = "cascode_height"
figure = "ufp_cascode.height_um"
min = 180
max = 180
unit = "um"
cell = "ufp_cascode"

[[spec]]
name = "bias_height"
figure = "ufp_bias.height_um"
min = 180
max = 180
unit = "um"
cell = "ufp_bias"
