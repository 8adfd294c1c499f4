include = "tests/cases/datasheet/config.spec.toml"

[[spec]]
name = "gain_floor"
figure = "sparam.gain_db"
min = nan
unit = "dB"
about = "transducer gain against a limit that is not a number"
