kind = "analog"

[[corner]]
name = "ss_cold"
params = {fcarrier = 6.78e6, iload = 2e-3, rsource = 200}

[[spec]]
name = "ripple"
figure = "steady.ripple_mv"
max = 20
unit = "mV"

[[spec]]
name = "settling"
figure = "settle.t90_us"
max = 50
unit = "us"
