driver start-up from a discharged supply and restart after power-down
.include $ROOT/benches/board.inc

.param t_ramp = 10u
.param start_fraction = 0
.param t_low = 1
.param t_high = 2

* EN is tied to VCC through a series source, which takes EN to 0 V between t_low and t_high
vdd supply 0 dc {vdd} pwl(0 {start_fraction * vdd} {t_ramp} {vdd})
ven en supply dc 0 pwl(0 0 {t_low} 0 {t_low + 1n} {-vdd} {t_high} {-vdd} {t_high + 1n} 0)

* Gear integration is used because the trapezoidal rule rings from point to point
* on the choke once the supply current falls to nanoamperes.
.options method=gear

* board, no drive
xdut supply 0 rfin rfout en driver
rsource source 0 50
xin source rfin board_input
xout rfout load supply board_output
rload load 0 50

.control
option numdgt=7
set wr_singlescale
set wr_vecnames

* normal current
* The operating point is solved to reltol 1e-4, because at the default 1e-3
* the extracted netlist at slow_hot stopped 0.4 % above the current that the
* dc bench and the end of every transient agree on.
option reltol=1e-4
op
option reltol=1e-3
let icc_dc_ma = -i(vdd) * 1e3
let emb_dc_v = v(xdut.xreference.emb)
print icc_dc_ma

* slow supply ramp from discharged nodes
tran 10n 12u 0 10n uic
meas tran icc_slow_a avg i(vdd) from=11.8u to=12u
let startup_slow_ma = -icc_slow_a * 1e3
let startup_slow_ratio = startup_slow_ma / op1.icc_dc_ma
print startup_slow_ma startup_slow_ratio
wrdata startup_slow.dat i(vdd) v(supply) v(xdut.xreference.pg) v(xdut.xreference.start) v(xdut.xreference.sense) v(xdut.xreference.emb) v(xdut.ref)

* fast supply ramp from discharged nodes
alterparam t_ramp = 1n
reset
tran 1n 2u 0 2n uic
meas tran icc_fast_a avg i(vdd) from=1.8u to=2u
let startup_fast_ma = -icc_fast_a * 1e3
let startup_fast_ratio = startup_fast_ma / op1.icc_dc_ma
print startup_fast_ma startup_fast_ratio
wrdata startup_fast.dat i(vdd) v(supply) v(xdut.xreference.pg) v(xdut.xreference.start) v(xdut.xreference.sense) v(xdut.xreference.emb) v(xdut.ref)

* steady supply, EN low from 0.1 us to 2.1 us
alterparam start_fraction = 1
alterparam t_low = 0.1u
alterparam t_high = 2.1u
reset
tran 2n 4u 0 5n
meas tran icc_off_a avg i(vdd) from=2u to=2.1u
* the PTAT resistor voltage scales with the reference current
meas tran emb_off_v avg v(xdut.xreference.emb) from=2u to=2.1u
meas tran icc_restart_a avg i(vdd) from=3.8u to=4u
let restart_off_ua = -icc_off_a * 1e6
let restart_reference_off_ratio = emb_off_v / op1.emb_dc_v
let restart_ma = -icc_restart_a * 1e3
let restart_ratio = restart_ma / op1.icc_dc_ma
print restart_off_ua restart_reference_off_ratio restart_ma restart_ratio
wrdata restart.dat i(vdd) v(en) v(xdut.xreference.pg) v(xdut.xreference.start) v(xdut.xreference.sense) v(xdut.xreference.emb) v(xdut.ref)
.endc
.end
