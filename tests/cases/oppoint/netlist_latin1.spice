* résistance de charge
.subckt outer VCC VSS OUT
xq_out OUT VCC VSS VSS npn13G2 Nx=5
.ends
