kind = "analog"

[[spec]]
name = "steady_state"
figure = "steady.ripple_mv"
max = 1.0
unit = "mV"
