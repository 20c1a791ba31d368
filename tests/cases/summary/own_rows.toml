include = "tests/cases/summary/limits.toml"

[[spec]]
name = "efficiency"
figure = "steady.pce_pct"
min = 55
unit = "%"
