kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
hbt = "wcs"
res = "wcs"
cap = "wcs"
vdd = 1.14
temp = -40

[[corner]]
name = "mos_sf_cold"
process = "sf"
vdd = 1.14
temp = -40
