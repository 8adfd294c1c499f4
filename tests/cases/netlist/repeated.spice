.subckt cell A B
.ends cell
.subckt CELL A B
.ends CELL
