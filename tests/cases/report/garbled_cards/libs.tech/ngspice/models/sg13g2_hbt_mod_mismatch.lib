* the area mismatch is given for npn13G2l only, none inside npn13G2

.subckt npn13G2 c b e bn
.param Nx=1
Qnpn13G2 c b e npn13G2_vbic area=1
.ends npn13G2

.subckt npn13G2l c b e bn
.param qarea='agauss(1, 0.1, 1)'
Qnpn13G2l c b e npn13G2l_vbic area=qarea
.ends npn13G2l
