# Logic outputs unknown with reset high from time zero

The first logic smoke deck in ngspice held reset high from time zero and released it 5 ns later, before the first reference edge. logic.log then showed band, trim, cal_fail and trim_fail unknown until the end of the run, while bias_en, settle and preset were known, and the closed start never took effect. d_cosim hands Icarus a level that is high from time zero during the first time step, before all of the flip-flops' processes wait on the reset edge, so some of them miss it, and a reset that ends before any clock edge gives them no second chance. In plain Icarus, with reset raised 1 ns after time zero, every output was known. The smoke deck now raises reset 1 ns after time zero, as a deck using `sscg_logic.vvp` must do. Holding reset across at least one reference edge also clears every flip-flop, because each checks reset on its clock edge as well.
