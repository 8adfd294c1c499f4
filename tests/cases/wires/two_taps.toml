# two Q1 instances on a 40 um bar fed between them, one finger each

[base_bar]
left_um = 0
right_um = 40
width_um = 1.0
feed_um = 25

[[q1]]
instance = "xq1_1"
tap_um = 10

[[q1.finger]]
width_um = 2.0
metal2_um = 10
metal3_um = 10
emitter_um = 10
via2 = 20

[[q1]]
instance = "xq1_2"
tap_um = 30

[[q1.finger]]
width_um = 2.0
metal2_um = 12
metal3_um = 0
emitter_um = 8
via2 = 0
