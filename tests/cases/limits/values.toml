# every kind of value that the limits files use
kind = "analog"
text = "say \"hi\" # not a comment"   # a comment after a value
count = 42
negative = -7
exponent = 6.78e6
small = 2.5E-3
grouped = 1_000_000
yes = true
no = false
list = [1, "two", 3.0]
nested = {name = "n", pairs = [[1, 2], [3, 4]], inner = {deep = [true, false]}}

[limits]
ir_drop_pct = 4      # a bar that the file tightens
tap_distance_um = 12.5

[[corner]]
name = "tt"
temp = 27
params = {fcarrier = 6.78e6, iload = 2e-3, rsource = 200}

[[corner]]
name = "bare"
temp = 27

[[corner]]
name = "worded"
params = {fcarrier = 6.78e6, iload = "two"}

[[spec]]
name = "dc_output"
figure = "steady.vout_v"
min = 2.0
unit = "V"

[[spec]]
name = "twice"
max = 1

[[spec]]
name = "twice"
max = 2
