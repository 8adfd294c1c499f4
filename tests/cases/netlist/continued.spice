* a cell written across continuation lines
.subckt pair VCC VSS
+ OUT

* the load, with a comment between its lines
xm_load OUT BIAS
* gate and source
+ VCC VCC sg13_lv_pmos ; bulk on the supply
+ w=2u l=1u

xq_out OUT BIAS VSS VSS npn13G2 Nx=5
.ends pair
