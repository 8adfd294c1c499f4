RC divider whose figure reads as no number
vin in 0 dc {vdd}
r1 in out 1k
r2 out 0 3k

.control
op
echo "out_v = 0.9x"
.endc
.end
