kind = "analog"

[[corner]]
name = "tt"
params = {fcarrier = 6.78e6, iload = 2e-3}

[[corner]]
name = "ss_cold"
params = {fcarrier = 6.78e6, iload = 2e-3, rsource = 200}
