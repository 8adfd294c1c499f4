bare npn13G2 in common emitter between 50 ohm ports
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.temp 27

* The base is fed through an ideal bias tee, whose 1 H and 1 F leave the
* device alone over the whole sweep. The collector is fed through a 300 ohm
* load, the one loss in the bench. With ideal tees at both ports K stays
* below 0.08 from 0.1 GHz to 10 GHz, so the load is what lifts K above 1 in
* the low band and makes the stage conditionally stable inside the band.
vcc supply 0 2.1
vbias bias 0 0.87
l_base bias base 1
c_base source base 1
r_load supply collector 300
c_collector collector load 1
xq1 collector base 0 0 npn13G2 Nx=4

vp1 source 0 dc 0 ac 1 portnum 1 z0 50
vp2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let collector_current = -i(vcc)
let collector_voltage = v(collector)
echo "collector_current = $&collector_current"
echo "collector_voltage = $&collector_voltage"
sp dec 20 100meg 10g
wrdata bare_npn13g2.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
