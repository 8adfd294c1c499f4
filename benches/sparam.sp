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
.endc
.end
