# Preset testbench outgrew its run time

With the current bias, PFD and pump, the preset testbench took 2.9 CPU minutes at tt and 2.0 at ss and ff, against the 1.5 it was given. It ran 80 reference cycles before its 64-cycle window at 100 steps a cycle, and the edges of the two clocks and the kit buffers added about half as many steps again. The run starts from an operating point with the bias up and the filter held at vmid, so the run-in before the window is now 16 cycles, and the step limit is 50 a reference cycle, which still resolves the fb period that the testbench checks. It takes 1.1 CPU minutes at each corner, and the drift stays below 1e-7 mV.
