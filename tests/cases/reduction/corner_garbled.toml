kind = "analog"

[[corner]]
name = "tt"
params = {fcarrier = 6.78e6, iload = 2e-3}

[[corner]]
name = "ff_hot"
params = {fcarrier = 6.78e6, iload = two}
