.subckt outer VCC VSS OUT
r1 OUT VSS 1k
.ends
