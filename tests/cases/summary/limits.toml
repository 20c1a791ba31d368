kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
temp = 27
vdd = 3.0

[[corner]]
name = "ss_cold"
process = "ss"
temp = -40
vdd = 3.0

[[corner]]
name = "ff_hot"
process = "ff"
temp = 85
vdd = 3.0

[[spec]]
name = "dc_output"
figure = "steady.vout_v"
min = 2.0
unit = "V"

[[spec]]
name = "ripple"
figure = "steady.ripple_mv"
max = 20
unit = "mV"

[[spec]]
name = "ldo_output"
figure = "ldo.vout_v"
min = 1.746
max = 1.854
unit = "V"
stretch = true

[[spec]]
name = "limiter_clamp_mismatch"
figure = "clamp.vout_v"
max = 3.4
unit = "V"
samples = 3
corners = ["tt", "ss_cold"]

[[spec]]
name = "limiter_knee"
figure = "clamp.vknee_v"
unit = "V"
stretch = true

[[spec]]
name = "area"
figure = "rectifier_implant_6m78.area_um2"
max = 100000
unit = "um2"
