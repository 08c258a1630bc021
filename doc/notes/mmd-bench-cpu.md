# Divider testbench took 7 CPU minutes a corner

The divider testbench counted about 1700 input periods at 60 steps a cycle: every modulus held for two periods, a 34-period modulator sequence and a run of extremes, followed by a separate power run at 750 MHz. Its pulse clock added four breakpoints a cycle, and each one forced short steps after it, so a 60 ns test deck took 6500 steps where the step limit alone gives 4500. Solver options (KLU, device bypass) and saving fewer vectors changed nothing, because evaluating the SKY130 devices takes most of the time.

The clock is now a sine that the kit buffer squares up, so the chain sees the same buffered edges and the source adds no breakpoints, at 50 steps a cycle. Every modulus is counted once, split between the early and the late p run, with three modulator periods in the late run, and the supply power is read from the late run at the count frequency in place of the separate power run.
