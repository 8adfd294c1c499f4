include = "tests/cases/sim/corners.toml"

[[corner]]
name = "fast_hot"
process = "ff"
hbt = "bcs"
res = "bcs"
cap = "bcs"
vdd = 1.26
temp = 85
