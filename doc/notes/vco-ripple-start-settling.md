# Supply-ripple spur read from the ring's own start

The `vco` testbench gave a ripple spur of -31.7 dBc at `ss_cold`, -34.8 at `ff_rc_high` and -32.8 at `ss_rc_low`, against the project's -35 dBc. Most of it was not the ripple. The ripple run starts from the operating point with the ring kicked and vgnd set to 0.4 V, and the spur is fitted to its rising edges from 1.5 ns to 57.5 ns. Over that span the ring is still settling. At `ss_cold` (code 4 at 0.805 V) it ran at 688 MHz 3 ns after the start, 745 MHz at 14 ns and 754 MHz at 56 ns, while vgnd came down from the kick in about 10 ns and vmid, disturbed by the start through the parked plates, rose from 0.764 to 0.808 V. The straight line and parabola removed before the fit leave part of that settling, and the tone takes it up. The same run with no ripple at all read -35.6 dBc.

The testbench now repeats the ripple run without the ripple, at the same step and from the same start, and fits the tone to the time difference of paired edges, so the settling cancels. It refuses runs whose edge counts differ by more than one or whose paired edges lie more than a quarter period apart. The extra run adds about 55 ns of simulation at the lock point.

A ripple-only copy of the lock deck at `ss_cold`, with and without the ripple, gave these figures for the present ring. The first column is the old reading, the second the difference of the two runs.

| vgnd decoupling to vdd | Edges of the ripple run alone (dBc) | Against the clean run (dBc) |
|---|---|---|
| 2.1 pF (before) | -31.7 | -35.2 |
| none | -30.7 | -35.3 |
| 1.0 pF | -30.9 | -34.7 |
| 3.0 pF | -31.9 | -36.3 |
| 4.2 pF | -26.4 | -37.1 |
| 6.3 pF | -20.5 | -39.8 |
| 8.4 pF | -17.5 | -42.6 |

The old reading got worse as the decoupling grew, because a larger capacitor on vgnd slows the ring's settling from the kick. The ripple itself gives a smaller spur with more decoupling, as expected.

The decoupling is now 3.1 pF (see the note on the drift at `ss_rc_low`, which it mends, and the attempts at the crossings for why it is not larger). The `vco` testbench with the clean run gave these spurs.

| Corner | Earlier reading, 2.1 pF (dBc) | Against the clean run, 3.1 pF (dBc) |
|---|---|---|
| `tt` | -37.4 | -41.6 |
| `ss` | -37.6 | -43.7 |
| `ff` | -40.6 | -41.6 |
| `ss_cold` | -31.7 | -35.6 |
| `ff_hot` | -42.9 | -42.6 |
| `ff_rc_high` | -34.8 | -41.0 |
| `ss_rc_low` | -32.8 | -31.5 |

At `ss_rc_low` the spur is real. The clean run settles within a few periods there, and the paired edges differ by a clean tone of about 13 ps peak, so the earlier reading understated it. It still misses -35 dBc.

The earlier readings are those of the README (commit fed24ad) and the crossings page. The new ones are from `signoff sim signoff/sscg.toml vco --corner tt,ss,ff` and `tools/crossings.py --bench vco`, working tree on top of f0144ee.

The scratch runs in the first table are scratch copies of the `vco` testbench's lock deck from `signoff sim tools/crossings.toml vco --corner ss_cold`, working tree on top of f0144ee, each changed only in the decoupling capacitor.
