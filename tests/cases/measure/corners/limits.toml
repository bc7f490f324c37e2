# limits.toml: two corners and rows for the tests of corners.tcl
kind = "models"
kit = "sky130"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 105
res = "high"
cap = "high"
params = {vddd = 1.62}

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
params = {vddd = 1.98}

[[spec]]
name = "gain"
figure = "pulse.gain_mv_fc"
min = 6
max = 10
unit = "mV/fC"
about = "Charge gain"
at = {vdd = [1.62, 1.98], temp = [-40, 105]}

[[spec]]
name = "cm_stability"
figure = "loops.cm_pm_deg"
min = 45
unit = "deg"
about = "Least phase margin"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 23
unit = "mW"
corners = ["tt"]
reason = "typical only"
about = "Supply power"

[[spec]]
name = "enc_typical"
figure = "pulse.enc_e"
max = 6000
stretch = true
about = "A stretch row"
