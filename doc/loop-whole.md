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

The run took the band from its own search (band 7 at tt, with the oscillator netlist of that time, which had the widened filter bypass and the starved-ground decoupling returned to vdd) and started its first compared cycle 174.6 ns after the operating point. The oscillator netlist has changed since (the two-run figures below are from band 11), so the comparison is between neighbouring designs, not the same one.

| Figure | Whole run at tt | Two-run figure at tt |
|---|---|---|
| Start error at the PFD (ps) | 975.8 | 995.2 (settling run, `loop-tt6`) |
| Lock error, last 32 cycles (ps) | 18.0 | 20.2 (settling run, oscillator and divider behavioural, `loop-tt6`) |
| Mean phase error, last 32 cycles (ps) | -16.2 | 3.0 over the last 8 cycles before the phase step (`loop-tt6`) |
| Drift of vctrl over the last 32 cycles (mV/us) | 0.07 | |
| CPU time (minutes) | 103.1 | 23.5 for the whole `loop` bench (`loop-tt6`) |

The whole run's phase error fell from -1105 ps ten cycles after the start to -21 ps at cycle 100 and -15.6 ps at cycles 140 to 150, still creeping by about 0.1 ps a cycle. Its lock error is within 20 ps of the two-run figure, though the two runs used different oscillator netlists. The steady error has the opposite sign in the two runs: in the whole run fb leads by 16 ps, while the settling run settles with fb 3 ps late. The drift of vctrl after settle falls is small (0.07 mV/us, about 20 ppm/us at 232 MHz/V), so the oscillator's start-up drift no longer holds a ramp error in lock.
