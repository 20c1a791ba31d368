[[spec]]
name = "dc_output"
max = 1.0
max = 2.0
