* evaluation board parts, one fixed set for every bench, corner and sample
* the match is the simultaneous conjugate match of the tt S-parameters at 1.9 GHz, rounded
.param l_choke = 100n
.param c_block = 100p
.param l_input = 4.15n
.param c_input = 1.58p
.param c_output = 0.384p
.param l_output = 5.25n
.param l_return_max = 0.1n

.subckt board_input source chip
c1 source 0 {c_input}
l1 source chip {l_input}
.ends board_input

.subckt board_output chip load supply
l1 supply chip {l_choke}
c1 chip match {c_block}
c2 match 0 {c_output}
l2 match load {l_output}
.ends board_output
