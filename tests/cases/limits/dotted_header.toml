[[spec]]
name = "dc_output"
max = 1.0

[spec.other]
max = 2.0
