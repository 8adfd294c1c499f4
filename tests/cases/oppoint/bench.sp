a bench with a control section
.include $ROOT/benches/board.inc
vdd supply 0 {vdd}
xdut supply 0 out outer
.control
op
print v(out)
.endc
.end
