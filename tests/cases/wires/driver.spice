* a driver of two Q1 instances in the netlist writer's form

.SUBCKT driver
+ VCC VSS RFIN RFOUT EN 
* No parameters

xq1_1
+ RFOUT QB VSS VSS 
+ npn13G2
+ Nx=2

xq1_2
+ RFOUT QB VSS VSS 
+ npn13G2
+ Nx=2

xr_series
+ BASE QB VSS 
+ rppd
+ w=4u l=0.6u

.ENDS
