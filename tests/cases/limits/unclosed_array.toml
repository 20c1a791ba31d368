[[spec]]
name = "dc_output"
at = [0.0, 0.5e-3
