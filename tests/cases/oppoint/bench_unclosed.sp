a bench whose control section never ends
vdd supply 0 {vdd}
xdut supply 0 out outer
.control
op
