RC low-pass with a cell that no netlist holds
vin in 0 dc {vdd}
r1 in out 1k
x1 out 0 no_such_cell

.control
op
print v(out)
.endc
.end
