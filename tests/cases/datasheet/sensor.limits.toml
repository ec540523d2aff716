# Limits of a small sensor configuration for the datasheet tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.0
temp = 27
params = {vddd = 1.2}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.5
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.08}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.32}

[[spec]]
name = "slope"
figure = "temp.slope_mv_per_c"
min = 2.88
max = 3.12
unit = "mV/C"
about = "output slope of the best-fit line"

[[spec]]
name = "margin"
figure = "loop_force.pm_deg"
min = 55
unit = "deg"
about = "forcing loop phase margin"

[[spec]]
name = "trimmed_error"
figure = "model.trim_error_c"
min = -3.0
max = 3.0
unit = "C"
about = "worst error after trim; model"
samples = 30

[[spec]]
name = "noise"
figure = "noise.out_rms_c"
max = 0.05
unit = "C rms"
about = "output noise"
corners = ["tt"]
reason = "typical only"
stretch = true

[[spec]]
name = "agreement"
figure = "agreement.max_c"
max = 0.5
unit = "C"
about = "model against transistors"
corners = ["tt"]
reason = "typical only"
