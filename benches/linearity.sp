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
* to spare. The 1 MHz pair at -37 dBm per tone (1 us window) and the 10 MHz
* pair (200 ns) run first, from the operating point. The single tone then
* steps down from +2 dBm to -44 dBm, 1 dB apart from +2 dBm to -14 dBm, with a
* 10 ns window of 19 periods, so that no step follows a much stronger one.
* Its first step rises over 20 ns from the pairs' level. A second 1 MHz pair
* at -32 dBm for the IM3 slope comes last, at 1.2 V and 27 C only.
vpower power 0 pwl(
+ 0n -37 1294n -37 1314n 2 1370n 2 1371n 1 1427n 1 1428n 0 1484n 0
+ 1485n -1 1541n -1 1542n -2 1598n -2 1599n -3 1655n -3 1656n -4 1712n -4
+ 1713n -5 1769n -5 1770n -6 1826n -6 1827n -7 1883n -7 1884n -8 1940n -8
+ 1941n -9 1997n -9 1998n -10 2054n -10 2055n -11 2111n -11 2112n -12 2168n -12
+ 2169n -13 2225n -13 2226n -14 2282n -14 2283n -18 2339n -18 2340n -22 2396n -22
+ 2397n -28 2453n -28 2454n -34 2510n -34 2511n -44 2567n -44 2568n -32 3614n -32)
vtone tone 0 pwl(0n 1 1047n 1 1048n 0 1294n 0 1314n 1 3614n 1)
vlower lower 0 pwl(0n 1 1047n 1 1048n 0 2567n 0 2568n 1 3614n 1)
vwide wide 0 pwl(0n 0 1047n 0 1048n 1 1294n 1 1314n 0 3614n 0)

* the run's temperature as a node, to find the nominal run
btemperature temperature 0 v = temper

.nodeset v(xdut.base)=0.74 v(xdut.qb)=0.74 v(xdut.ref)=0.74 v(xdut.qref)=0.74
.nodeset v(xdut.xreference.pg)={vdd - 0.6} v(xdut.xreference.vbe)=0.7 v(xdut.xreference.emb)=0.07

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op

* fixed 20 ps steps, compared with 10 ps and 5 ps in doc/linearity.md
let nominal = (abs(v(temperature) - 27) lt 0.01) & (abs(v(supply) - 1.2) lt 0.001)
if nominal
  tran 20p 3614n 0 20p
else
  tran 20p 2567n 0 20p
end
linearize
wrdata linearity.dat v(power) v(tone) v(lower) v(wide) v(drive) v(load) v(rfout) i(vdd) v(xdut.ref) v(xdut.qb)
.endc
.end
