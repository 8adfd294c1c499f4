driver S-parameters on the evaluation board
.include $ROOT/benches/board.inc

vdd supply 0 {vdd}
ven en 0 {vdd}

* board, emitters returned straight to ground
xdut supply 0 rfin rfout en driver
xin source rfin board_input
xout rfout load supply board_output
vp1 source 0 dc 0 ac 1 portnum 1 z0 50
vp2 load 0 dc 0 ac 0 portnum 2 z0 50

* board, emitters returned through the greatest VSS inductance
xdut_return supply ground_return rfin_return rfout_return en driver
lreturn ground_return 0 {l_return_max}
xin_return source_return rfin_return board_input
xout_return rfout_return load_return supply board_output
vp3 source_return 0 dc 0 ac 0 portnum 3 z0 50
vp4 load_return 0 dc 0 ac 0 portnum 4 z0 50

* chip pins, with a feed and a block that are invisible in the band
xdut_chip supply 0 rfin_chip rfout_chip en driver
lfeed_chip supply rfout_chip 1
cblock_chip rfout_chip pin_chip 1
vp5 rfin_chip 0 dc 0 ac 0 portnum 5 z0 50
vp6 pin_chip 0 dc 0 ac 0 portnum 6 z0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op

* sweep for the stability picks
sp dec 20 100meg 10g
wrdata sparam.dat s_1_1 s_2_1 s_1_2 s_2_2
let s_1_1 = s_3_3
let s_2_1 = s_4_3
let s_1_2 = s_3_4
let s_2_2 = s_4_4
wrdata return.dat s_1_1 s_2_1 s_1_2 s_2_2
let s_1_1 = s_5_5
let s_2_1 = s_6_5
let s_1_2 = s_5_6
let s_2_2 = s_6_6
wrdata chip.dat s_1_1 s_2_1 s_1_2 s_2_2

* carrier figures at 1.9 GHz exactly, the middle of three points
sp lin 3 1.8g 2g
let gain_db = db(s_2_1[1])
let s11_db = db(s_1_1[1])
let s22_db = db(s_2_2[1])
let gain_db_return = db(s_4_3[1])
let s11_db_return = db(s_3_3[1])
let s22_db_return = db(s_4_4[1])
let gain_db_chip = db(s_6_5[1])
let s11_db_chip = db(s_5_5[1])
let s22_db_chip = db(s_6_6[1])
let carrier_ghz = frequency[1] / 1e9
echo "carrier_ghz = $&carrier_ghz"
echo "gain_db = $&gain_db"
echo "s11_db = $&s11_db"
echo "s22_db = $&s22_db"
echo "gain_db_return = $&gain_db_return"
echo "s11_db_return = $&s11_db_return"
echo "s22_db_return = $&s22_db_return"
echo "gain_db_chip = $&gain_db_chip"
echo "s11_db_chip = $&s11_db_chip"
echo "s22_db_chip = $&s22_db_chip"
.endc
.end
