# Oscillator still slow at release when cold

At the `ss_cold` crossing (ss devices, -40 C, 1.71 V, high passives) the `vco_start` bench finds the oscillator 0.55% slow when `settle` falls and still rising by 7200 ppm/us, and at `ff_rc_high` (ff devices, -40 C, 1.89 V, high passives) 0.13% slow and rising by 1400 ppm/us. The filtered sink gate is within 0.02% of its settled level at the release in both, so the sink is not the cause.

A coarse run of the bias start at `ss_cold` (20 steps a cycle, 3.3 us, with `settle` held high) recorded the bias nodes. The ring's frequency follows vmid, not the sink's gate.

| Time after enable (us) | Frequency (MHz) | vmid (V) | Filtered gate (V) |
|---|---|---|---|
| 0.4 | 591.5 | -0.003 | 0.839 |
| 1.0 | 605.7 | -0.003 | 0.844 |
| 1.6 | 608.7 | 0.019 | 0.845 |
| 2.0 | 619.5 | 0.316 | 0.845 |
| 2.4 | 637.1 | 0.649 | 0.845 |
| 2.8 | 647.5 | 0.804 | 0.845 |
| 3.0 | 647.8 | 0.807 | 0.845 |

vmid stays at ground for about 1.5 us after the bias is enabled, then ramps at about 0.7 V/us and settles near 2.8 us, after the release at 2.56 us. The oscillator sees vmid through the parked band plates. With vmid at ground the largest cleared plate's bottom node averaged 0.15 V, against 1.33 V once vmid had settled, and the ring ran about 6% slow (608.7 MHz at 1.6 us against 647.8 MHz).

The run did not record the buffer's internal nodes. The ramp's rate on the 7.2 pF Miller capacitor is 5 uA, about half the error amplifier's 10 uA tail, so the buffer is slewing. The delay before it may be the same capacitor slewing vga down from the supply, where it is held while the bias is off, with vmid held low. A run of the bias generator alone at this crossing must confirm it.

The fix belongs to the bias generator. vmid must settle within about 2 us of enable at every corner and crossing, for example by starting vga near its running level rather than at the supply, or by a larger slew current during the start. The oscillator was not changed. The case stays open in the pending list.

These figures are from a scratch deck built with the `vco_start` bench's own deck function, with the `ss_cold` crossing's model header and the present cells. It is not part of CI.
