linearity bench with a memoryless cubic in place of the driver

* a1 = 10 and a3 = -100 behind a matched input, with the feed's two ends
* held 60 mV apart
.subckt cubic in out
rin in 0 50
bout out 0 v = 10 * v(in) - 100 * v(in) * v(in) * v(in)
vref ref 0 0.8
vqb qb 0 0.74
.ends

vdd supply 0 1.2
rsupply supply 0 120
xdut source rfout cubic

* the output drives the load directly, so rfout and load are one node
vout rfout load 0
rload load 0 50

* the bench's own source, gates and EMF
bamplitude amplitude 0 v = sqrt(0.4 * pow(10, v(power) / 10))
bdrive drive 0 v = v(amplitude) * (v(tone) * sin(2 * pi * 1.9e9 * time) + v(lower) * sin(2 * pi * 1.899e9 * time)
+ + v(wide) * (sin(2 * pi * 1.895e9 * time) + sin(2 * pi * 1.905e9 * time)))
rsource drive source 50

* Single-tone steps of 12 ns, each a 1 ns ramp and an 11 ns hold, then the
* 1 MHz pair at -38 dBm per tone (1001 ns hold), the 10 MHz pair at the same
* power (201 ns) and the 1 MHz pair again at -43 dBm.
vpower power 0 pwl(
+ 0n -40 11n -40 12n -10 23n -10 24n -9 35n -9 36n -8.5 47n -8.5 48n -8 59n -8
+ 60n -7 71n -7 72n -6 83n -6 84n -5 95n -5 96n -4 107n -4 108n -3 119n -3
+ 120n -2 131n -2 132n -1 143n -1 144n 0 155n 0 156n -38 1360n -38 1361n -43 2362n -43)
vtone tone 0 pwl(0n 1 1158n 1 1159n 0 1360n 0 1361n 1 2362n 1)
vlower lower 0 pwl(0n 0 156n 0 157n 1 1158n 1 1159n 0 1360n 0 1361n 1 2362n 1)
vwide wide 0 pwl(0n 0 1158n 0 1159n 1 1360n 1 1361n 0 2362n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* The tolerances are tightened, since at the default reltol of 1e-3 the
* solver's error outweighs the IM3 products 78 dB below the tones and moves
* OIP3 by about 0.2 dB.
option reltol=1e-9 vntol=1e-12 abstol=1e-15
tran 20p 2362n 0 20p
linearize
wrdata linearity.dat v(power) v(tone) v(lower) v(wide) v(drive) v(load) v(rfout) i(vdd) v(xdut.ref) v(xdut.qb)
.endc
.end
