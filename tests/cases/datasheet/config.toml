include = "tests/cases/datasheet/config.spec.toml"

[[spec]]
name = "return_loss"
figure = "sparam.s11_db"
max = -10
unit = "dB"
stretch = true
about = "S11 at 1.9 GHz"

[[spec]]
name = "phase"
figure = "linearity.am_pm_deg"
max = 1.5
unit = "degrees"
stretch = true
about = "phase change up to OP1dB"

[[spec]]
name = "trim"
figure = "dc.trim_code"
max = 2
corners = ["tt"]
reason = "the trim is set at tt only"
about = "trim code at the typical corner"

[[spec]]
name = "gain_mismatch_hot"
figure = "sparam.gain_db"
min = 15
unit = "dB"
samples = 3
corners = ["fast_hot"]
reason = "the gain spread is widest at fast_hot"
about = "transducer gain under mismatch at fast_hot"
