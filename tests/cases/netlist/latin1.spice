.subckt cell A B
* résistance de charge
xr1 A B B rppd w=0.5u l=2u
.ends cell
