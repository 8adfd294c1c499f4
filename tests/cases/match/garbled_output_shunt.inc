* a board whose output shunt capacitor is not a number
.param l_choke = 100n
.param c_block = 100p
.param l_input = 5.12n
.param c_input = 1.24p
.param l_output = 6.3n
.param c_output_chip = 1.06x
.param l_return_max = 0.1n
