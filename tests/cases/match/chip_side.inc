* a board with both shunt capacitors at the chip side
.param l_choke = 100n
.param c_block = 100p
.param l_input = 4.2n
.param c_input_chip = 0.84p
.param l_output = 7.25n
.param c_output_chip = 1.14p
.param l_return_max = 0.1n
