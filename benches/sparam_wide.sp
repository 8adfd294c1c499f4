driver S-parameters at the chip pins from 1 MHz to 50 GHz
* feed and block are large enough to vanish down to 1 MHz
vdd supply 0 {vdd}
ven en 0 {vdd}
xdut supply 0 rfin rfout en driver
lfeed supply rfout 1
cblock rfout pin 1
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 pin 0 dc 0 ac 0 portnum 2 z0 50

* Newton starts from the working state of Q1's base and of the reference,
* because from zero some samples at fast_hot_low on the schematic never converge
.nodeset v(xdut.base)=0.74 v(xdut.qb)=0.74 v(xdut.ref)=0.74 v(xdut.qref)=0.74
.nodeset v(xdut.xreference.pg)={vdd - 0.6} v(xdut.xreference.vbe)=0.7 v(xdut.xreference.emb)=0.07

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op

* sweep for the stability picks, twice the density of the in-band benches
* A decade sweep ends on the last point below its stop, 47.3 GHz for a
* 50 GHz stop, so the sweep runs on to 100 GHz and the post script's band
* ends at 50 GHz.
sp dec 40 1meg 100g
wrdata sparam.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
