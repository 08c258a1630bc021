# PFD minimum pulse too wide

The first PFD netlist gave a 690 ps minimum up and dn pulse at tt with ref and fb in phase, against a target of 250 to 300 ps. Unit-sized gates were too slow where the load is heaviest: the reset NAND drives both flip-flops' reset inputs, and the slave NOR drives the flip-flop output into four gates. The reset NAND was made three times the unit, the slave gates twice, the delay inverters 2/4 and 1.5/3 um, and the delay MIM cut from 4 x 4 um to 2 x 2 um, which gives 328 ps at tt with the pump's gate loads.
