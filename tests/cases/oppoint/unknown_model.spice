.subckt outer VCC VSS OUT
xd_clamp OUT VSS dantenna
.ends
