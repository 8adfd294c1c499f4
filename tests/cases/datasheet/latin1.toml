include = "tests/cases/datasheet/config.spec.toml"

[[spec]]
name = "heat"
figure = "dc.temp_rise"
max = 10
unit = "K"
about = "die temperature rise at 25 °C ambient"
