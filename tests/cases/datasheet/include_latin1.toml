include = "tests/cases/datasheet/latin1.toml"
