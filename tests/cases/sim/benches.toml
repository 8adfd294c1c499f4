[[bench]]
name = "rc"
deck = "tests/cases/sim/rc.sp"

[[bench]]
name = "error"
deck = "tests/cases/sim/error.sp"

[[bench]]
name = "garbled_figure"
deck = "tests/cases/sim/garbled_figure.sp"

[[bench]]
name = "operating_point"
command = "true"
cell = "driver"
