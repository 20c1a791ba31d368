kind = "analog"

[[spec]]
name = "steady_state"
figure = "steady.drift_mv"
unit = "mV"
about = "change of the mean VOUT between the two halves of the measuring window"

[[spec]]
name = "settling"
figure = "settle.t90_us"
max = 50
unit = "us"
