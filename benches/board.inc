* evaluation board parts, one fixed set for every bench, corner and sample
* the match is the simultaneous conjugate match at 1.9 GHz of the tt chip
* mounted with half of l_return_max, rounded to three digits
.param l_choke = 100n
.param c_block = 100p
.param l_input = 5.21n
.param c_input = 1.52p
.param l_output = 7.06n
.param c_output = 1.19p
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
