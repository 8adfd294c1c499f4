* a board whose input section has no shunt capacitor
.param l_choke = 100n
.param c_block = 100p
.param l_input = 5.12n
.param l_output = 6.3n
.param c_output = 1.06p
.param l_return_max = 0.1n
