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

* Single-tone steps of 37 ns, each a 1 ns ramp, 25 ns of settling (five
* thermal time constants of a Q1 instance) and a 10 ns window of 19 periods.
* Then the 1 MHz pair at -42 dBm per tone (1 ns, 25 ns and a 1 us window),
* the 10 MHz pair at the same power (200 ns window), and a second 1 MHz pair
* 5 dB lower for the IM3 slope, which only the nominal run reaches.
vpower power 0 pwl(
+ 0n -44 37n -44 38n -36 74n -36 75n -30 111n -30 112n -27 148n -27
+ 149n -24 185n -24 186n -23 222n -23 223n -22 259n -22 260n -21 296n -21
+ 297n -20 333n -20 334n -19 370n -19 371n -18 407n -18 408n -17 444n -17
+ 445n -16 481n -16 482n -15 518n -15 519n -14 555n -14 556n -13 592n -13
+ 593n -12 629n -12 630n -11 666n -11 667n -10 703n -10 704n -9 740n -9
+ 741n -8 777n -8 778n -7 814n -7 815n -6 851n -6 852n -5 888n -5
+ 889n -4 925n -4 926n -42 2179n -42 2180n -47 3206n -47)
vtone tone 0 pwl(0n 1 1952n 1 1953n 0 2179n 0 2180n 1 3206n 1)
vlower lower 0 pwl(0n 0 925n 0 926n 1 1952n 1 1953n 0 2179n 0 2180n 1 3206n 1)
vwide wide 0 pwl(0n 0 1952n 0 1953n 1 2179n 1 2180n 0 3206n 0)

* the run's temperature as a node, to find the nominal run
btemperature temperature 0 v = temper

.nodeset v(xdut.base)=0.74 v(xdut.qb)=0.74 v(xdut.ref)=0.74 v(xdut.qref)=0.74
.nodeset v(xdut.xreference.pg)={vdd - 0.6} v(xdut.xreference.vbe)=0.7 v(xdut.xreference.emb)=0.07

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op

* the slope pair runs only at 1.2 V and 27 C
let nominal = (abs(v(temperature) - 27) lt 0.01) & (abs(v(supply) - 1.2) lt 0.001)
if nominal
  tran 20p 3206n 0 20p
else
  tran 20p 2179n 0 20p
end
linearize
wrdata linearity.dat v(power) v(tone) v(lower) v(wide) v(drive) v(load) v(rfout) i(vdd) v(xdut.ref) v(xdut.qb)
.endc
.end
