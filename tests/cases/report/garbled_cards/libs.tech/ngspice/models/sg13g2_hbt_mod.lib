* npn13G2 card whose valid range gives the collector current per unit of Ny, not Nx
* ic: <(0.003*Ny) A  vbe :(0.65 - 0.96) V  vce :(0.4 - 2.0) V

.subckt npn13G2 c b e bn
.param Nx=1
+vce_max = 1.6
Qnpn13G2 c b e npn13G2_vbic area=1
.ends npn13G2
