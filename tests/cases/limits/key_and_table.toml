spec = "steady"

[[spec]]
name = "dc_output"
