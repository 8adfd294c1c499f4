RC divider that prints no figure
vin in 0 dc {vdd}
r1 in out 1k
r2 out 0 3k

.control
op
.endc
.end
