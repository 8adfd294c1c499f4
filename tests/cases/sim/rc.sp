RC low-pass fed from the supply
.param r_series = 1k

vin in 0 dc {vdd} ac 1
r1 in out {r_series}
r2 out 0 3k
c1 out 0 1p

.control
option numdgt=7
op
let out_v = v(out)
print out_v

* the pole of 1p across 750 ohm
ac lin 1 212.2066meg 212.2066meg
let gain_db = vdb(out)
echo "gain_db = $&gain_db"
.endc
.end
