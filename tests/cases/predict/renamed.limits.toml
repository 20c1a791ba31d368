kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "ff_hot"
process = "ff"
temp = 85
vdd = 3.0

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

[[spec]]
name = "conversion"
figure = "steady.pce_pct"
min = 55
unit = "%"

[[spec]]
name = "ripple"
figure = "steady.ripple_mv"
max = 20
unit = "mV"

[[spec]]
name = "output_at_load"
figure = "steady.vout_v"
min = 2.0
unit = "V"
