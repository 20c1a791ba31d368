# iclamp of nothing at both corners
[[corner]]
name = "tt"
params = {iload = 0.5e-3, iclamp = 0}

[[corner]]
name = "ss_cold"
params = {iload = 0.5e-3, iclamp = 0}
