[[corner]]
name = "slow_cold"
process = "ss"
hbt = "wcs"
res = "wcs"
cap = "wcs"
vdd = 1.14
temp = -40
