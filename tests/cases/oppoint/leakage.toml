include = "tests/cases/oppoint/corners.toml"

[[spec]]
name = "leakage"
figure = "dc.ileak_ua"
max = 1
unit = "uA"

[[spec]]
name = "leakage_mismatch"
figure = "dc.ileak_ua"
max = 1
unit = "uA"
samples = 30
