driver S-parameters at the chip pins for the off-chip match, emitters returned through l_return_match
* feed and block are large enough to vanish at the carrier
vdd supply 0 {vdd}
ven en 0 {vdd}
xdut supply ground rfin rfout en driver
lreturn ground 0 {l_return_match}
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
option numdgt=9
op

* the carrier is the middle of three points
sp lin 3 1.8g 2g
wrdata match.dat s_1_1 s_2_1 s_1_2 s_2_2
let chip_gain_db = db(s_2_1[1])
echo "chip_gain_db = $&chip_gain_db"
.endc
.end
