[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.14
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.26
temp = 85

[[spec]]
name = "gain"
figure = "sparam.gain_db"
min = 15
unit = "dB"
about = "transducer gain"

[[spec]]
name = "current"
figure = "dc.icc_ma"
max = 15
unit = "mA"
about = "VCC current with EN high"

[[spec]]
name = "ratio"
figure = "startup.restart_ratio"
min = 0.95
max = 1.05
about = "current after restart over the operating-point current"

[[spec]]
name = "gain_mismatch"
figure = "sparam.gain_db"
min = 15
unit = "dB"
samples = 3
about = "transducer gain under mismatch"

[[spec]]
name = "current_mismatch"
figure = "dc.icc_ma"
max = 15
unit = "mA"
samples = 3
about = "VCC current under mismatch"

[[spec]]
name = "leakage"
figure = "dc.ileak_ua"
max = 1
unit = "uA"
about = "VCC current with EN low, |I| at the pin"

[[spec]]
name = "linearity"
figure = "linearity.op1db_dbm"
min = 0
unit = "dBm"
about = "output power at 1 dB compression"
