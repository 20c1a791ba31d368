[[spec]]
name = "dc_output"
max = nan
