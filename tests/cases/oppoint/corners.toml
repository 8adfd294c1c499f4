include = "tests/cases/oppoint/corners.limits.toml"

[[corner]]
name = "skewed_cold"
process = "sf"
vdd = 1.14
temp = -40
