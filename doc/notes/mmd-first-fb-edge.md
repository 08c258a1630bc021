# The divider run stopped before its first fb edge

With the sequencer's first modulus at 16, the operating point at tt left fb high, and the first fb rising edge came 21.5 input periods into the run. The testbench allowed 4 periods for it, so the run was refused, and a run stopped on the sequence's own length would have lost its last periods. With the first modulus at 20 the edge came after 1.5 periods at tt but after 19.8 at ss, where fb again started high.

The early run now allows the first modulus plus 4 periods for the first edge, and counts any whole period left over at the end as the sequence's last modulus, which the sequencer holds. The late run starts from the same operating point, so it waits only as long as the early run's first edge took.
