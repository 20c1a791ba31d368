# leaves: the hand-drawn leaf cells, signed off alone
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
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
temp = 85
vdd = 3.0
res = "bcs"
cap = "bcs"

# each finger is measured in its test cell, inside its closed ring; the limit is 10 % above the model's worst corner
[[spec]]
samples = 3
corners = ["tt", "ss_cold"]
reason = "three samples at two corners for the corner summary's tests"
name = "nmos_finger_on_resistance"
figure = "finger.nmos_ron_ohm_um"
max = 1860
unit = "ohm um"
cell = "test_nmos_finger"
about = "on-resistance times width at Vgs 3.0 V and Vds 0.1 V; the model gives 1694 ohm um at ff_hot"

[[spec]]
name = "pmos_finger_on_resistance"
at = {vdd = [3.0, 2.5]}
figure = "finger.pmos_ron_ohm_um"
max = 6580
unit = "ohm um"
cell = "test_pmos_finger"
about = "on-resistance times width at Vsg 3.0 V and Vsd 0.1 V, well at the source; the model gives 5985 ohm um at ss_cold"
