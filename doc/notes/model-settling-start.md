# Drift after settle falls read from the start of the model bench's run

The model bench used to read the oscillator's frequency for 0.5 us after `settle` fell, from a run that started at an operating point with the ring kicked (`.ic v(xvco.n1)=0`) and released `settle` 12 periods later. At ss it read the ring 0.343% fast with -286 ppm/us of drift, while the `vco_start` bench read 0.0008% and -16.3 ppm/us.

The kick is the cause. With `n1` held at 0 V for the operating point, the cleared bits' plates on `n1` sit at vmid across their capacitors and are lifted with `n1` when the ring starts (1.46 to 1.70 V at ss, against about 1.2 V running). They relax through their parks for about 300 ns, and the ring's frequency follows them. Two runs of the lock band at ss at 50 steps a cycle, one with `settle` falling at 16 ns and one with `settle` held high, gave the same frequencies to 0.003%: 752.07 MHz over the first window, 754.58 MHz at 55 ns and 752.45 MHz from 300 ns on. The release itself moved nothing, so the window that the bench fitted held the start, not the release.

A correct reading needs the plates at their running levels first, which costs as much fine simulation as the `vco_start` bench's own start. That bench already measures the release as the chip starts, and the lock time does not depend on it: the logic around the loop plant locked at cycle 663 at ss with the old settling term (0.343%, -286 ppm/us) and with the `vco_start` figures alike. The model bench now leaves the run after the release out, its lock point ends 12 periods after the start, and the plant takes the ring as settled when `settle` falls.

The model bench now runs the lock time four times, with the ring's settling at the corners of what the `vco_start` rows allow (a start error of plus and minus 0.3% and a drift of plus and minus 50 ppm/us), each decaying with the bias filter's time constant that the bench reads from the netlist's resistor and capacitors (45.9 us at ss). It prints the latest lock. Since the `vco_start` bench holds the measured settling inside those rows in the same sign-off run, the printed lock time covers it. At ss every case locked at cycle 663 (`signoff sim signoff/sscg.toml model --corner ss`, commit e1a5b9d).
