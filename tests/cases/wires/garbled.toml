[base_bar]
left_um = 0
right_um = 40
width_um = 1.0
feed_um = 25

[[q1]]
instance = "xq1_1"
tap_um = = 10
