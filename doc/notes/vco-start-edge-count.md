# Start bench drift set by the edge count

The `vco_start` bench's drift figure moved from -11.6 to +17.7 ppm/us at tt when only the integration of the bias start changed from 5 to 20 steps a cycle, and the change was put down to the state handed over to the fine run. The cause was the measurement. Each window's frequency was counted from its first to its last rising edge, and the two edge times are linear interpolations between time points 25 ps apart on an output edge about 40 ps long. Their error repeats with the beat between the ring's period and the time step (51.5 steps a period at tt, so the pattern repeats every 10 periods and drifts over about 400). Over a 0.1 us window this moved the count by up to 20 ppm, and the drift, a difference of two windows 0.9 us apart, by up to 30 ppm/us.

The bench now reads each window's frequency from the slope of a least-squares line through edge number and edge time, which spreads the interpolation error over all 70 to 90 edges. Read again from the saved waveforms of the earlier runs, the two integrations agree.

| Corner | Bias start (steps a cycle) | Drift by edge count (ppm/us) | Drift by fit (ppm/us) |
|---|---|---|---|
| tt | 5 | -11.6 | -5.8 |
| tt | 20 | +17.7 | -5.1 |
| ff | 5 | -23.0 | -8.4 |
| ff | 20 | -17.0 | -0.6 |
| ss | 5 | -16.3 | -33.6 |

At ff the 5-step start still differs by 8 ppm/us, because at -40 C its handed-over ring ran 0.2% fast and had not fully recovered in the 0.45 us before the release. The bench now starts at 20 steps a cycle, where the handover moves the ring by a few ppm. The page on the start bench's integration check compares it with a start integrated at the fine step throughout.

Device bypass (`option bypass=1`) halved the coarse start's time at ff and -40 C, but it must not be used here. In the bias start it left a slow node off, so that at tt the ring came out of the handover 356 ppm slow and still rose by 24 ppm/us after the release, against -9.7 ppm/us for the start at the fine step. At ff it also led the operating point to a false solution, with the kit buffers' outputs at mid-rail.

These waveforms are from the earlier `vco_start` bench by `signoff sim` at each corner, schematic, before the change.
