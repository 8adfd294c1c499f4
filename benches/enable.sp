driver enable timing and EN input thresholds on the evaluation board
.include $ROOT/benches/board.inc

.param t_rise = 1u
.param t_fall = 1.6u

* EN is at VCC for the operating point and follows the PWL in the transient
vdd supply 0 {vdd}
ven en 0 dc {vdd} pwl(0 0 {t_rise} 0 {t_rise + 1n} {vdd} {t_fall} {vdd} {t_fall + 1n} 0)

* board, no drive
xdut supply 0 rfin rfout en driver
rsource source 0 50
xin source rfin board_input
xout chip load supply board_output
rload load 0 50

* current into the RFOUT pin
vpin chip rfout 0

* the same start as the dc bench
.nodeset v(xdut.base)=0.74 v(xdut.qb)=0.74 v(xdut.ref)=0.74 v(xdut.qref)=0.74
.nodeset v(xdut.xreference.pg)={vdd - 0.6} v(xdut.xreference.vbe)=0.7 v(xdut.xreference.emb)=0.07

.control
option numdgt=7
set wr_singlescale
set wr_vecnames

* on-current reference
op
let q1_on_ma = i(vpin) * 1e3
print q1_on_ma
let half = v(supply) / 2
let on_level = 0.9 * i(vpin)
let off_level = 0.01 * i(vpin)
set vcc = "$&v(supply)"
set half = "$&half"
set on_level = "$&on_level"
set off_level = "$&off_level"

* EN low, rising, high, falling
* The fixed 0.5 ns step moved the extracted on-time at tt by 0.06 ns against
* a 0.2 ns step, at less than half the run time. The last crossing of each
* level is taken, so that a current that dips past it and comes back is read
* as not yet settled.
tran 0.5n 2u 0 0.5n
meas tran enable_on_s trig v(en) val=$half rise=1 targ i(vpin) val=$on_level rise=last
meas tran enable_off_s trig v(en) val=$half fall=1 targ i(vpin) val=$off_level fall=last
let enable_on_ns = enable_on_s * 1e9
let enable_off_ns = enable_off_s * 1e9
print enable_on_ns enable_off_ns
wrdata enable.dat i(vpin) v(en)

* EN swept up
dc ven 0 $vcc 0.01
meas dc en_rising_v when v(xdut.eni)=$half rise=1
let enable_threshold_rising_ratio = en_rising_v / $vcc
print enable_threshold_rising_ratio

* EN swept down
dc ven $vcc 0 -0.01
meas dc en_falling_v when v(xdut.eni)=$half fall=1
let enable_threshold_falling_ratio = en_falling_v / $vcc
print enable_threshold_falling_ratio
.endc
.end
