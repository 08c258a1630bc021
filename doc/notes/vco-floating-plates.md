# Band plates charging after the ring starts

With the bias filter fixed, the oscillator at band 10 still drifted upward after `settle` fell, by 107 ppm/us at tt, 198 ppm/us at ss and 56 ppm/us at ff (0.85 V through 10 kOhm, slope fitted from 0.55 to 2.0 us). Over the first microsecond the ss figure is 231 ppm/us, above the 200 ppm/us that a 0.02% drift over 1 us allows. The bottom plate of a cleared bit floats behind its off switch, is pumped against that switch's junction and channel on every low swing of the ring, and charges up slowly (from 0.40 to 0.45 V over 1.5 us at ss), so the cleared bits' load keeps changing. This is the same mechanism as in the duty corrector's trim bank.

This is not fixed yet. A PMOS keeper to vdd on each plate (w = 0.42, L = 8, gate on its bit) cut the drift at ss to 42 ppm/us but slowed band 10 by 8%, because the keeper's channel loads the plate. A fix needs a keeper with high resistance and little capacitance (for example a long res_high_po), and the vco bench must then be run again at every corner because the band frequencies move.
