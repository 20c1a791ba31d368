# a locked limits file with two corners, written here for the tests of checks/project_corners.tcl
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
temp = 27
vdd = 3.0
params = {fcarrier = 6.78e6, iload = 2e-3}

[[corner]]
name = "ss_cold"
process = "ss"
temp = -40
vdd = 3.0
res = "wcs"
cap = "wcs"
params = {fcarrier = 6.78e6, iload = 2e-3}
