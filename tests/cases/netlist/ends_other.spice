.subckt cell A B
xq1 A B B B npn13G2 Nx=1
.ends other
