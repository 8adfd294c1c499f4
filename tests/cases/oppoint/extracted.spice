* driver, extracted by Magic
.subckt driver VCC VSS RFIN RFOUT EN
X0 ENB ENI VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 RFOUT QB VSS VSS npn13g2 nx=2
R0 QB QB__1 12.5
C0 QB VSS 1.3f
.ends
