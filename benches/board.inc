* evaluation board parts, one fixed set for every bench, corner and sample
* The match is the simultaneous conjugate match at 1.9 GHz of the tt chip,
* mounted with half of l_return_max. It was worked out from the chip's
* S-parameters of one ngspice run by the tutorial's equations 3 and 4, with
* the choke and the DC block taken into the output network, and rounded to
* three digits. The project has no generator for it until gigdrive.match.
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
