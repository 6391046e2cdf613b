kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
hbt = "typ"
params = {iref = 5.0e-6}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "nokit"
hbt = "wcs"
params = {iref = 4.25e-6}

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {iref = 4.25e-6}

[[corner]]
name = "slow_hot_lowcap"
process = "ss"
vdd = 1.08
temp = 125
res = "bcs"
cap = "bcs"
hbt = "wcs"
params = {iref = 4.25e-6}

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {iref = 5.75e-6}

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {iref = 5.75e-6}

# BINDING ROWS
[[spec]]
name = "dc_gain"
cell = "affc"
at = {vcm = [-0.15, 0.0, 0.15]}
figure = "loop.gain_db"
min = 85
unit = "dB"
about = "loop gain at 0.1 Hz in unity-gain feedback with 100 pF parallel 25 kOhm, input at VDD/2 + vcm"

[[spec]]
name = "gbw"
cell = "affc"
at = {vcm = [-0.15, 0.0, 0.15]}
figure = "loop.gbw_mhz"
min = 1.0
unit = "MHz"
about = "unity loop-gain frequency in unity-gain feedback with the full load, input at VDD/2 + vcm"

[[spec]]
name = "phase_margin"
cell = "affc"
at = {vcm = [-0.15, 0.0, 0.15]}
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "unity-gain phase margin from the loop-gain probe, input at VDD/2 + vcm"

[[spec]]
name = "iq"
cell = "affc"
figure = "supply.iq_ua"
max = 180
unit = "uA"
about = "total quiescent current, supply current plus reference current"

[[spec]]
name = "offset_3sigma"
cell = "affc"
figure = "offset.vos_mv"
max = 6
unit = "mV"
samples = 30
statistic = "3sigma"
about = "input offset from fixed-seed Monte Carlo"

[[spec]]
name = "iq_mismatch"
cell = "affc"
figure = "offset.iq_ua"
max = 180
unit = "uA"
samples = 30
about = "total quiescent current in every fixed-seed Monte Carlo sample"

[[spec]]
name = "area"
cell = "affc"
figure = "affc.area_um2"
max = 40000
unit = "um2"
about = "0.04 mm2"

# STRETCH ROWS
[[spec]]
name = "settling"
cell = "affc"
figure = "step.settle_us"
max = 3
unit = "us"
stretch = true
about = "1 % settling of a 0.3 V step in unity gain, worse edge"

[[spec]]
name = "slew_neg"
cell = "affc"
figure = "step.slew_neg_vpus"
min = 0.5
unit = "V/us"
stretch = true
about = "negative slew rate in unity gain"

[[spec]]
name = "psrr"
cell = "affc"
figure = "psrr.psrr_db"
min = 60
unit = "dB"
stretch = true
about = "supply rejection from VDD at 10 kHz"

[[spec]]
name = "noise"
cell = "affc"
figure = "noise.vn_nv"
max = 60
unit = "nV/rtHz"
stretch = true
about = "input-referred noise at 1 kHz"
