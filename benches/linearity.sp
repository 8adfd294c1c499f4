driver linearity on the evaluation board
.include $ROOT/benches/board.inc

vdd supply 0 {vdd}
ven en 0 {vdd}
xdut supply 0 rfin rfout en driver
xin source rfin board_input
xout rfout load supply board_output
rload load 0 50

* source EMF behind 50 ohm; POWER is the available power of each tone in dBm,
* and the gates switch on 1.900 GHz (TONE), 1.899 GHz (LOWER) and the
* 1.895 GHz and 1.905 GHz pair (WIDE)
bamplitude amplitude 0 v = sqrt(0.4 * pow(10, v(power) / 10))
bdrive drive 0 v = v(amplitude) * (v(tone) * sin(2 * pi * 1.9e9 * time) + v(lower) * sin(2 * pi * 1.899e9 * time)
+ + v(wide) * (sin(2 * pi * 1.895e9 * time) + sin(2 * pi * 1.905e9 * time)))
rsource drive source 50

* Every segment is a 1 ns ramp, 45 ns of settling and its window, with 1 ns
* to spare. The 1 MHz pair at -47 dBm per tone (1 us window) and the 10 MHz
* pair (200 ns) run first, from the operating point. The single tone then
* steps down from +1 dBm to -44 dBm, 1 dB apart from +1 dBm to -20 dBm, with a
* 10 ns window of 19 periods, so that no step follows a much stronger one.
* A second 1 MHz pair at -42 dBm for the IM3 slope comes last, at 1.2 V and
* 27 C only.
vpower power 0 pwl(
+ 0n -47 1294n -47 1295n 1 1351n 1 1352n 0 1408n 0 1409n -1 1465n -1
+ 1466n -2 1522n -2 1523n -3 1579n -3 1580n -4 1636n -4 1637n -5 1693n -5
+ 1694n -6 1750n -6 1751n -7 1807n -7 1808n -8 1864n -8 1865n -9 1921n -9
+ 1922n -10 1978n -10 1979n -11 2035n -11 2036n -12 2092n -12 2093n -13 2149n -13
+ 2150n -14 2206n -14 2207n -15 2263n -15 2264n -16 2320n -16 2321n -17 2377n -17
+ 2378n -18 2434n -18 2435n -19 2491n -19 2492n -20 2548n -20 2549n -24 2605n -24
+ 2606n -28 2662n -28 2663n -34 2719n -34 2720n -44 2776n -44 2777n -42 3823n -42)
vtone tone 0 pwl(0n 1 1047n 1 1048n 0 1294n 0 1295n 1 3823n 1)
vlower lower 0 pwl(0n 1 1047n 1 1048n 0 2776n 0 2777n 1 3823n 1)
vwide wide 0 pwl(0n 0 1047n 0 1048n 1 1294n 1 1295n 0 3823n 0)

* the run's temperature as a node, to find the nominal run
btemperature temperature 0 v = temper

.nodeset v(xdut.base)=0.74 v(xdut.qb)=0.74 v(xdut.ref)=0.74 v(xdut.qref)=0.74
.nodeset v(xdut.xreference.pg)={vdd - 0.6} v(xdut.xreference.vbe)=0.7 v(xdut.xreference.emb)=0.07

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op

* fixed 20 ps steps, which agree with 2 ps within the budget of doc/driver.md
let nominal = (abs(v(temperature) - 27) lt 0.01) & (abs(v(supply) - 1.2) lt 0.001)
if nominal
  tran 20p 3823n 0 20p
else
  tran 20p 2776n 0 20p
end
linearize
wrdata linearity.dat v(power) v(tone) v(lower) v(wide) v(drive) v(load) v(rfout) i(vdd) v(xdut.ref) v(xdut.qb)
.endc
.end
