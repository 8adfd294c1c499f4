.subckt outer A B
xq1 A B B B npn13G2 Nx=1
.subckt inner A B
xq2 A B B B npn13G2 Nx=1
.ends inner
.ends outer
