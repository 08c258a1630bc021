# Loop from stand-ins to transistors

The loop was first closed with a behavioural stand-in for every block (benches/behavioural) and the modulator in d_cosim, then the blocks were put back as transistors in the order below, at tt, starting each run from a 1 ns phase error. The loop inside the loop bench's two-run method is the configuration of the second row.

| Step | Transistor blocks | Stand-ins | Settle, hold | Phase error over the last 32 cycles | Locked |
|---|---|---|---|---|---|
| 1 | none (kit buffers only) | all | 1.0 us, 1.5 us | 54 ps, with a 5 ns disturbance from unknown modulator outputs at the start | yes |
| 2 | bias, pfd, cp, lf | vco, mmd, dcc, outbuf | 1.0 us, 1.5 us | 18 ps, a steady offset | yes |
| 3 | bias, pfd, cp, lf, mmd | vco, dcc, outbuf | 1.0 us, 1.5 us | 391 ps, the loop still pulling in from a 190 mV kick at the start | yes, late |

Step 1 was run again with the modulator's reset held past the first fb edge (see the note on the modulator reset), and the loop settled to 1.3 ps. In step 3 the PFD's flip-flops came out of the operating point with the down output set, and the pump pulled vctrl from 0.70 V to 0.41 V before the first reference edge. The loop enable is now held low through the operating point and raised 4 ns before the first reference edge, which clears both flip-flops.
