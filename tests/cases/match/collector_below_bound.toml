# the sizing tool's inputs; rows and corners are read from the sign-off files
kit = "ihp-sg13g2"
sizes = "design/driver.toml"
configurations = ["signoff/driver.toml", "signoff/driver_crossings.toml"]

[carrier]
frequency_ghz = 1.9
impedance_ohm = 50

# The knee is taken at 0.4 V, the lower end of the collector-emitter range
# over which the kit's npn13G2 card was measured.
[load_line]
knee_v = 0.4

# The collector is matched to the load line's optimum load unless
# collector_ohm gives another resistance. Here it lies just below the 200 ohm
# that the made-up chip of tests/test_match.py allows.
[board]
choke_nh = 100
block_pf = 100
return_max_nh = 0.1
match_corner = "tt"
collector_ohm = 199.999

# inequality 1 of the plan's current budget, with the first core's driven rise
[current_budget]
ceiling_ma = 13.5
spread = 0.18
driven_rise = 1.69
bias_ma = 0.6
lift_mv = 5
hot_corner = "fast_hot"
