kind = "analog"

[[spec]]
name = "steady_state"
figure = "steady.drift_mv"
min = 1.0
unit = "mV"
