.SUBCKT inner VCC VSS OUT
xq_diode_1
+ BIAS BIAS VSS VSS
+ npn13G2
+ Nx=1
xq_diode_2 BIAS BIAS VSS VSS npn13G2 Nx=1
xm_load OUT BIAS VCC VCC sg13_lv_pmos w=2u l=1u ng=1
xr_load OUT VSS VSS rsil w=0.5u l=18u
.ENDS

.subckt outer VCC VSS OUT
xcore VCC VSS MID inner
xq_out OUT MID VSS VSS npn13G2 Nx=5
xc_out OUT VSS cap_cmim w=10u l=10u
.ends
