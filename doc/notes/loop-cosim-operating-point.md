# d_cosim outputs at the operating point

In the first logic smoke runs every output of the d_cosim logic read 0 at time zero and took its logic level only after the first time step, and the constant inputs from `d_pullup` reached the logic only when the reset source moved, about 1 ns in. d_cosim sets every output to 0 when it starts, before Icarus has run. A loop deck that took `bias_en` from the logic therefore computed its operating point with the bias off, and the bias would have started during the run (vmid needs about 1.4 us to settle within 1 mV). The bias and preset states that the logic passes through before a closed start would also have held the filter at vmid for six reference cycles, 0.13 V from the lock voltage at ss.

The d_cosim wrapper now sends `bias_off` beside `bias_en`, and the loop deck drives the bias block's enable from it through a kit inverter, so that the bias runs at the operating point. With a closed start the wrapper holds the deck's start levels (bias on, `settle`, `preset` and `loop_en` low, the start band) until the logic raises `loop_en`, and from then on passes the logic's own outputs. The settling run checks in `logic.log` that the logic closes the loop with the same bias, settle, preset and band levels and never opens it again.
