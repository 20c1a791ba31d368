# iclamp written with a unit
[[corner]]
name = "tt"
params = {iload = 0.5e-3, iclamp = 2.8mA}
