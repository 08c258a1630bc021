# Reset check with reset high from time zero

The Icarus reset check of the modulator found p unknown after reset with no clock. The testbench declared reset high at time zero, so the asynchronous reset saw no rising edge and no flip-flop was cleared. The testbench now raises reset half a cycle after time zero, which is what the d_cosim bridge does as well, because it starts every input at 0 and delivers the deck's level as an event.
