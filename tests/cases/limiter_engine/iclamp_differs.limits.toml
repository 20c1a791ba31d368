# iclamp of 2.8 mA at tt but 2.9 mA at ss_cold
[[corner]]
name = "tt"
params = {iload = 0.5e-3, iclamp = 2.8e-3}

[[corner]]
name = "ss_cold"
params = {iload = 0.5e-3, iclamp = 2.9e-3}
