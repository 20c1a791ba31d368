include = "tests/cases/project_corners/locked.limits.toml"

[[corner]]
name = "ss_cold_bcs"
process = "ss"
temp = -40
vdd = 3.0
res = "bcs"
cap = "bcs"
params = {fcarrier = 6.78e6, iload = 0.0}
