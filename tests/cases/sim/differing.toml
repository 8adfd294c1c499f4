include = "tests/cases/sim/corners.toml"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.26
temp = 27
