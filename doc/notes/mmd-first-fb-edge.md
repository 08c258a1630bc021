# The divider run stopped before its first fb edge

With the sequencer's first modulus at 16, the operating point at tt left fb high, and the first fb rising edge came 21.5 input periods into the run. The testbench allowed 4 periods for it, so the run was refused, and a run stopped on the sequence's own length would have lost its last periods. With the first modulus at 20 the edge came after 1.5 periods at tt but after 19.8 at ss, where fb again started high.

The early run now allows the first modulus plus 4 periods for the first edge, and counts any whole period left over at the end as the sequence's last modulus, which the sequencer holds. The late run starts from the same operating point, so it waits only as long as the early run's first edge took.

At the ss_cold crossing the first edge came after 3.8 periods, and a spare period's closing fb edge fell 0.03 periods before the run stopped, after the last input clock edge. The count refused the whole run because the clock did not span that edge. fb edges after the last clock edge are now dropped before counting, since they close no period that the run expects.
