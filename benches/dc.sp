driver supply and leakage currents on the evaluation board
.include $ROOT/benches/board.inc

vdd supply 0 {vdd}
ven en 0 {vdd}

* board, no drive
xdut supply 0 rfin rfout en driver
rsource source 0 50
xin source rfin board_input
xout rfout load choke board_output
rload load 0 50

* choke current, which is Q1's collector current at DC
vchoke supply choke 0

.control
option numdgt=7

* enabled
op
let icc_ma = -i(vdd) * 1e3
let iq1_ma = i(vchoke) * 1e3
let ibias_ma = icc_ma - iq1_ma
print icc_ma iq1_ma ibias_ma

* powered down
alter ven dc = 0
op
let ileak_ua = -i(vdd) * 1e6
print ileak_ua
.endc
.end
