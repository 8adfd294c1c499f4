driver supply and leakage currents on the evaluation board
.include $ROOT/benches/board.inc

* EN as a share of VCC, stepped through the levels of the pin table
.param en_level = 1

vdd supply 0 {vdd}
ven en 0 {en_level * vdd}

* board, no drive
xdut supply 0 rfin rfout en driver
rsource source 0 50
xin source rfin board_input
xout rfout load choke board_output
rload load 0 50

* choke current, which is Q1's collector current at DC
vchoke supply choke 0

* Newton starts from the working state of Q1's base and of the reference,
* because from zero some samples at fast_hot_low on the schematic never converge
.nodeset v(xdut.base)=0.74 v(xdut.qb)=0.74 v(xdut.ref)=0.74 v(xdut.qref)=0.74
.nodeset v(xdut.xreference.pg)={vdd - 0.6} v(xdut.xreference.vbe)=0.7 v(xdut.xreference.emb)=0.07

.control
option numdgt=7

* enabled, EN at VCC
op
let icc_ma = -i(vdd) * 1e3
let iq1_ma = i(vchoke) * 1e3
let ibias_ma = icc_ma - iq1_ma
let delta_vbe_mv = v(xdut.xreference.emb) * 1e3
print icc_ma iq1_ma ibias_ma delta_vbe_mv

* EN at the high level, 0.7 VCC
alterparam en_level = 0.7
reset
op
let iq1_high_level_ratio = i(vchoke) * 1e3 / op1.iq1_ma
let enable_high_level_ratio = v(xdut.eni) / v(supply)
print iq1_high_level_ratio enable_high_level_ratio

* EN at the low level, 0.3 VCC
alterparam en_level = 0.3
reset
op
let ileak_low_level_ua = -i(vdd) * 1e6
let enable_low_level_ratio = v(xdut.eni) / v(supply)
print ileak_low_level_ua enable_low_level_ratio

* powered down, EN at VSS
alterparam en_level = 0
reset
op
let ileak_ua = -i(vdd) * 1e6
print ileak_ua
.endc
.end
