# Loop from stand-ins to transistors

The loop was first closed with a behavioural stand-in for every block (benches/behavioural) and the modulator in d_cosim, then the blocks were put back as transistors in the order below, at tt, band 13, each run starting from a 1 ns phase error. The loop of the bench's settling run is the configuration of step 2.

| Step | Transistor blocks | Stand-ins | Settle, hold | Phase error over the last 32 cycles of the hold | Locked |
|---|---|---|---|---|---|
| 1 | none (kit buffers only) | all | 1.0 us, 1.5 us | 54 ps, after a 5 ns disturbance from unknown modulator outputs | yes |
| 1, again | none | all | 2.0 us, 1.5 us | 1.3 ps | yes |
| 2 | bias, pfd, cp, lf | vco, mmd, dcc, outbuf | 1.0 us, 1.5 us | 18 ps, a steady offset | yes |
| 3 | bias, pfd, cp, lf, mmd | vco, dcc, outbuf | 1.0 us, 1.5 us | 391 ps, still pulling in from a 190 mV kick at the start | late |
| 3, again | bias, pfd, cp, lf, mmd | vco, dcc, outbuf | 1.0 us, 1.5 us | 34 ps | yes |
| 4 | all | none | 1.5 us, 1.5 us | 237 ps, steady, while vctrl ramps at 9 mV/us | tracks, misses the rows |

Step 1 was repeated after the modulator's reset was held past the first fb edge. Step 3 was repeated after the loop enable was held low through the operating point, which clears the PFD's flip-flops. Step 4 is described in the note on the oscillator's drift after the operating point. Steps 1 to 3 ran with a largest step of 26.7 ps and step 4 with 6.67 ps.
