include = "tests/cases/oppoint/corners.toml"

[[spec]]
name = "leakage"
figure = "dc.ileak_ua"
max = 1
about = "fuite à EN bas"
