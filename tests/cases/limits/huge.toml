[[spec]]
name = "dc_output"
max = 1e400
