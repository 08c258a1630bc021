# Whole transistor loop at tt

The `loop` bench signs the closed loop off by two runs, because the whole transistor deck takes far longer than a corner's budget. This page records one run of the whole deck at tt, started as the chip starts, and compares it with the two-run figures. It is not part of CI.

## Running it

Run `make loop-whole`. The target first runs the `loop` bench through `signoff sim` at tt with `LOOP_WHOLE=prepare`, which searches the band, finds the first fb edge after the release in a short prerun and writes `build/work/loop/whole/whole.sp` with copies of the model header and cells. Because the prepare step prints none of the loop's figures, signoff reports the loop's rows as not measured, and the target goes on if the deck was written. It then runs the deck in ngspice on one thread, outside signoff's time limit, and prints the figures below with the CPU time.

## The deck

Every block is on transistors, with the modulator in d_cosim, the reference and every control through kit buffers, fb into the modulator through a kit buffer and 100 fF on the output.

| Phase | Time | State |
|---|---|---|
| Start | 0 | operating point with the bias on, the band from the search, starved ground and band plates at their running levels |
| Bias start and preset | 0 to 120 ns | settle high (filter bypass on), preset high (vctrl and C1 on vmid), PFD and pump disabled |
| Release | 120 ns, then 150 ns to about 175 ns | settle falls; preset falls 6 ns and the loop enable 4 ns before the first compared reference edge |
| Closed loop | 150 reference cycles (4.0 us) | the first fb edge lags the reference by 1 ns |

The largest time step is 26.7 ps (50 steps a 750 MHz cycle), because the lock error is read at the PFD and not from the output's edges.

## Result

The run took the band from its own search (band 7 at tt with the oscillator netlist of that time, which had the widened filter bypass and the starved-ground decoupling returned to vdd) and started its first compared cycle 174.6 ns after the operating point. It had not finished when this page was last written, so its lock error, its CPU time and the comparison with the two-run figure are still open, and the page is to be completed from `build/work/loop/whole/whole.log` and the figures that `benches/loop.py --whole figures` prints:

| Figure | Whole run at tt | Two-run figure at tt |
|---|---|---|
| Lock error, last 32 cycles (ps) | not finished | 7.1 (settling run, oscillator and divider behavioural) |
| CPU time (minutes) | not finished | 28.6 for the whole `loop` bench |

If the two lock errors differ by more than 20 ps, look first at the oscillator's drift after settle falls, which the whole run sees and the settling run's phase accumulator does not.
