* evaluation board parts, one fixed set for every bench, corner and sample
* The match has no generator in the repository until gigdrive.match. It is
* the simultaneous conjugate match at 1.9 GHz (Fundamentals of RF amplifier
* design, chapter 1, equations 3 and 4) of the schematic netlist of commit
* 1cc11c8 at tt, read from one ngspice sp run with the emitters returned
* through 0.05 nH, half of l_return_max. The choke and the DC block are taken into the output
* network. Each port is a shunt C at the 50 ohm side and a series L to the
* chip, rounded to three digits.
.param l_choke = 100n
.param c_block = 100p
.param l_input = 5.33n
.param c_input = 1.56p
.param l_output = 7.22n
.param c_output = 1.15p
.param l_return_max = 0.1n

.subckt board_input source chip
c1 source 0 {c_input}
l1 source chip {l_input}
.ends board_input

.subckt board_output chip load supply
l1 supply chip {l_choke}
c1 chip match {c_block}
l2 match load {l_output}
c2 load 0 {c_output}
.ends board_output
