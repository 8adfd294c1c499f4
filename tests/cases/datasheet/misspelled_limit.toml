include = "tests/cases/datasheet/config.spec.toml"

[[spec]]
name = "gain_floor"
figure = "sparam.gain_db"
mni = 15
max = 25
unit = "dB"
about = "transducer gain with its min key mistyped"
