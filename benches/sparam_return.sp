driver S-parameters on the evaluation board, emitters returned through the greatest VSS inductance
.include $ROOT/benches/board.inc

vdd supply 0 {vdd}
ven en 0 {vdd}
xdut supply ground rfin rfout en driver
lreturn ground 0 {l_return_max}
xin source rfin board_input
xout rfout load supply board_output
vp1 source 0 dc 0 ac 1 portnum 1 z0 50
vp2 load 0 dc 0 ac 0 portnum 2 z0 50

* Newton starts from the working state of Q1's base and of the reference,
* because from zero some samples at fast_hot_low on the schematic never converge
.nodeset v(xdut.base)=0.74 v(xdut.qb)=0.74 v(xdut.ref)=0.74 v(xdut.qref)=0.74
.nodeset v(xdut.xreference.pg)={vdd - 0.6} v(xdut.xreference.vbe)=0.7 v(xdut.xreference.emb)=0.07

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op

* sweep for the stability picks
sp dec 20 100meg 10g
wrdata sparam.dat s_1_1 s_2_1 s_1_2 s_2_2

* carrier figures at 1.9 GHz exactly, the middle of three points
sp lin 3 1.8g 2g
let gain_db = db(s_2_1[1])
let s11_db = db(s_1_1[1])
let s22_db = db(s_2_2[1])
echo "gain_db = $&gain_db"
echo "s11_db = $&s11_db"
echo "s22_db = $&s22_db"
.endc
.end
