kind = "analog"

[[spec]]
name = "steady_state"
figure = "steady.drift_mv"
max = 1.0
unit = "mV"

[[spec]]
name = "steady_state"
figure = "steady.drift_mv"
max = 2.0
unit = "mV"
