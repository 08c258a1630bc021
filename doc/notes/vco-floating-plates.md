# Band plates charging after the ring starts

With the bias filter fixed, the oscillator at band 10 still drifted upward after `settle` fell, by 107 ppm/us at tt, 198 ppm/us at ss and 56 ppm/us at ff (0.85 V through 10 kOhm, slope fitted from 0.55 to 2.0 us). Over the first microsecond the ss figure was 231 ppm/us. The bottom plate of a cleared bit floated behind its off switch, was pumped against that switch's junction and channel on every low swing of the ring (it dipped to about -0.2 V), and charged up slowly (from 0.40 to 0.45 V over 1.5 us at ss), so the cleared bits' load kept changing. The duty corrector's trim bank has the same mechanism.

A PMOS keeper to vdd on each plate (w = 0.42, L = 8, gate on its bit) was tried first. It cut the drift at ss to 42 ppm/us but slowed band 10 by 8%, and it lifted the plate to about 2.45 V peak, which forward-biased the keeper's drain junction on every cycle.

Each cleared plate is now parked at vmid through a long NMOS (w = 0.42, L = 5) whose gate is the inverted bit. It measures 251 kOhm at tt, 410 kOhm at ss and 151 kOhm at ff between 0.85 and 0.86 V. The plate then swings about vmid and stays between about 0.2 and 1.5 V, so no junction is forward-biased and the off switch sees at most 1.5 V.

Note that a long channel is a distributed RC line. At 750 MHz its input impedance is about 35 kOhm at 45 degrees, whatever its length, against 50 kOhm for a unit plate, so a cleared unit still loads its node with about half a unit and a cleared 16-unit bit with about 7%. In the first run with parks (L = 10) the top of the bank fell from 1086 to 970 MHz at tt (code 0 at 1.25 V), and the bank's steps are no longer binary, because the small bits now step less than their share. A shorter park does not help, because the line's impedance depends only on its width and overdrive, and the width is already the least. The bank was re-centred with the fixed and controlled currents (see the note on the band over temperature).

The drift after `settle` falls is now measured by the `vco_start` bench at every corner (see the note on the bias filter's settling).
