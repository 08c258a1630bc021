# Divider clock source stopped the transient

A divider run at 1.5 GHz stopped at 82.7 ns with "Timestep too small" on the clock source's branch. The period was given as 1/f (666.67 ps) with a maximum step of exactly a fiftieth of it, so a step landed a rounding error away from one of the pulse's breakpoints. The divider testbench now rounds the clock period down to whole picoseconds and sets `minbreak=1e-15`, which merges breakpoints closer than 1 fs.
