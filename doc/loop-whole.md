# Whole transistor loop

The `loop` bench signs the closed loop off by two runs, because the whole transistor deck takes far longer than a corner's budget. This page records runs of the whole deck at tt and ss, started as the chip starts, and compares them with the two-run figures. It is not part of CI.

## Running it

Run `make loop-whole`, or `make loop-whole LOOP_CORNER=ss` for another corner. The target first runs the `loop` bench through `signoff sim` at that corner with `LOOP_WHOLE=prepare`, which searches the band, finds the first fb edge after the release in a short prerun and writes `build/work/loop/whole-CORNER/whole.sp` with copies of the model header and cells (the folder is given to the bench in `LOOP_WHOLE_FOLDER`). Because the prepare step prints none of the loop's figures, signoff reports the loop's rows as not measured, and the target goes on if the deck was written. It then runs the deck in ngspice on one thread, outside signoff's time limit, and prints the figures below with the CPU time. Besides the mean error over the last 32 cycles, it fits a constant and one exponential to the error from cycle 80 on and prints the constant as the settled error (`whole_settled_error_ps`), with the time constant and the part of the exponential left at the last cycle.

## The deck

Every block is on transistors, with the modulator in d_cosim, the reference and every control through kit buffers, fb into the modulator through a kit buffer and 100 fF on the output.

| Phase | Time | State |
|---|---|---|
| Start | 0 | operating point with the bias on, the band from the search, starved ground and band plates at their running levels |
| Bias start and preset | 0 to 120 ns | settle high (filter bypass on), preset high (vctrl and C1 on vmid), PFD and pump disabled |
| Release | 120 ns, then 150 ns to about 175 ns | settle falls; preset falls 6 ns and the loop enable 4 ns before the first compared reference edge |
| Closed loop | 200 reference cycles (5.3 us) | the first fb edge lags the reference by 1 ns |

The largest time step is 26.7 ps (50 steps a 750 MHz cycle), because the lock error is read at the PFD and not from the output's edges.

## Drawn cell, 200 cycles

These runs were made with `make loop-whole` at tt and ss in a worktree of commit dd70269, on the extracted PFD and pump with the weak pull-up on the down out switch's gate (the cell before its gates were cross-coupled), and with the settled error fitted by the bench of commit 33e0d79 (`python3 benches/loop.py --whole figures`). The two-run figures beside them are the `loop` bench's offset run on the same cell (working tree on top of f0144ee, `signoff sim signoff/sscg.toml loop --corner C`).

| Figure | Whole run at tt | Whole run at ss |
|---|---|---|
| Band | 11 | 4 |
| Start error at the PFD (ps) | -9636 | 945 |
| Lock error, last 32 cycles (ps) | 23.0 | 15.0 |
| Mean phase error, last 32 cycles (ps) | -20.2 | -13.1 |
| Settled error, fitted tail (ps) | -18.5 | -9.1 |
| Time constant of the fitted tail (cycles) | 23.3 | 35.9 |
| Drift of vctrl over the last 32 cycles (mV/us) | 0.018 | 0.076 |
| CPU minutes, on a shared machine | 123.6 | 111.6 |
| Static offset of the `loop` bench's offset run (ps) | -29.4 | -36.1 |
| Settling run's mean error before its phase step, sign-off run of fed24ad (ps) | +37.2 | +66.3 |

At tt the offset run lies 9 to 11 ps from the whole run, inside the 20 ps within which the two-run method is trusted. At ss it lies 23 to 27 ps away, outside it, so `loop_two_run_offset` stays in `signoff/pending`. The settling run's error before its phase step has the opposite sign, because its start tail and its ideal fb edge both push fb late (see the notes on the settling run's fb edge and on its timing). The tt run started 9.6 ns off instead of 1 ns, as at review, because the fb edge that the prepare step finds in its prerun is not the one the whole run meets, and it was still creeping by about 0.2 ps a cycle at its end.

## Cross-coupled pump gates, 200 cycles

These runs were made with `make loop-whole` at tt and ss in a worktree of commit 77181f2, on the extracted PFD and pump with cross-coupled switch gates and the oscillator with 2.1 pF from vgnd to vdd. The offset runs beside them are the `loop` bench of commit d821c19, the same cell with the oscillator's later 3.1 pF decoupling (`signoff sim signoff/sscg.toml loop --corner C`).

| Figure | Whole run at tt | Whole run at ss |
|---|---|---|
| Band | 11 | 4 |
| Start error at the PFD (ps) | 959 | 945 |
| Lock error, last 32 cycles (ps) | 28.5 | 40.3 |
| Mean phase error, last 32 cycles (ps) | -27.1 | -38.5 |
| Settled error, fitted tail (ps) | -26.3 | -35.1 |
| Time constant of the fitted tail (cycles), and its part left at cycle 200 (ps) | 24.5, -0.4 | 31.4, -2.0 |
| Drift of vctrl over the last 32 cycles (mV/us) | 0.031 | 0.051 |
| CPU minutes, on a shared machine | 120.7 | 97.6 |
| Static offset of the offset run (ps), and its tail bound | -35.7 (2.3) | -55.0 (4.7) |

The offset run lies 8.6 to 9.4 ps from the whole run at tt and 16.5 to 19.9 ps at ss, inside the 20 ps within which the two-run method is trusted, at ss only just, and with the oscillator's decoupling not the same in the two runs. Both runs put fb over 26 ps early at tt and over 35 ps early at ss, so the static offset row is missed on the transistors as well as in the offset run.

## Earlier schematic run

The run was repeated at commit 97abcae, on the oscillator netlist, the 60 pF loop filter, the bias generator's start and the settling run with the whole logic of the sign-off run of 58c7296 (schematic with estimated wire loads; the PFD and pump were not yet drawn). It took band 11 from its own search, the band that the settling run uses, and started its first compared cycle 174.8 ns after the operating point.

| Figure | Whole run at tt | Two-run figure at tt |
|---|---|---|
| Start error at the PFD (ps) | 979.5 | 1021 (settling run, whole sign-off run of b456e41, same netlist as 58c7296) |
| Lock error, last 32 cycles (ps) | 28.0 | 45.2 (settling run, oscillator and divider behavioural, the whole logic in d_cosim) |
| Mean phase error, last 32 cycles (ps) | -22.6 | 20.6, settled error of the same settling run |
| Drift of vctrl over the last 32 cycles (mV/us) | 0.11 | |
| CPU time (minutes) | 88.4 | 17.0 for the whole `loop` bench |

The whole run's phase error fell from -1003 ps ten cycles after the start to -41 ps at cycle 100 and -19.3 ps at cycle 150, still creeping by about 0.3 ps a cycle. Its lock error is 17.2 ps below the two-run figure, inside the 20 ps that the two-run method is trusted to. As in the earlier run, the steady error has the opposite sign: in the whole run fb leads by about 20 ps, while the settling run settles with fb about 20 ps late. The settling run's behavioural oscillator and divider take the fb edge from a phase accumulator, which leaves out the divider's own delay from the oscillator's edge; its sign therefore carries less weight than its size. The drift of vctrl is small (0.11 mV/us, about 24 ppm/us at 232 MHz/V), so no ramp error is held in lock.

The run was made with `make loop-whole` in a worktree of commit 97abcae. It has not been repeated on the drawn PFD and pump.

## Earlier run

An earlier run, before the present oscillator netlist (band 7 at tt, with the widened filter bypass and the starved-ground decoupling returned to vdd), gave a lock error of 18.0 ps against 20.2 ps from the settling run of that time, a mean error of -16.2 ps and 103.1 CPU minutes.

## Comparing the static offset

Compare the whole run's settled error with the `loop` bench's `static_offset_ps`, not with the settling run's error before its phase step. The settling run starts with fb leading by 1 ns and the whole run with fb lagging by 1 ns, so their tails have opposite signs, and the settling run's fb comes from an ideal source (see the note on the settling run's fb edge). Where the whole run is still creeping over its last 32 cycles, fit its error from cycle 80 on with a constant and one exponential with a free time constant, and quote the constant beside the mean of the last 32 cycles. The project trusts the two-run method where the two lie within 20 ps.
