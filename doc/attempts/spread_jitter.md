# Jitter with spread on: loop study

With spread on, the MASH 1-1-1 swings the phase error at the PFD over about 5 ns every few cycles, and its third-order shaped noise reaches the output through the closed loop. The `model` bench prints this as `rj_spread_ps`, the integrated jitter from 10 kHz to 18.75 MHz with a 5000 ppm triangle at 31.25 kHz, for the specification's 15 ps row on integrated jitter (Design review, R21). The present loop misses it at every corner, and this page records the loop variants that were run in the model to find a loop that meets it. No circuit was changed.

## How the figure is made

The bench measures the PFD and pump on transistors (the extracted `pfdcp` cell at the corner, its output held at the lock voltage) over 13 comparisons, one a reference cycle, with fb from 2 ns early to 2 ns late (0, 50, 100, 150, 300, 1000 and 2000 ps either way). The net charge of each cycle is the pump's charge against phase error. The model's event-driven plant then runs eight profile periods (9600 reference cycles) with the divider driven by the modulator's twin. Each comparison adds, at its second edge, the measured charge less that of the plant's ideal pulses (the long-pulse currents over the phase error and the PFD reset width), so that every cycle delivers the measured charge. Beyond 2 ns the excess is held at its end value.

The triangle is taken out as follows. The ideal output phase is the running sum of the modulator's unquantised ratio (its input F over 2^24, plus the integer part). That phase is passed through the linear closed loop (by FFT over the whole periods of the record) and subtracted from the plant's output phase at each reference edge. What is left is the modulator's quantisation and the pump's nonlinearity through the loop, `rj_spread_modulator_ps`, integrated from one Hann-windowed periodogram of the record after a straight line is removed. The linear loop's own lag behind the ideal triangle is deterministic and periodic with the profile. It is printed apart as `spread_tracking_ps` and is not counted as jitter.

The device sources (oscillator, bias, pump, filter resistors and the reference path's gate stages) come from the linear loop as for `rj_rms_ps`, and add in power as `rj_spread_random_ps`. The pump conducts longer with spread on, so its density is moved from the integer-mode share (reset width) to the reset width plus half the mean absolute phase error from the plant run. Its white part, read at 100 MHz, scales with the share and the rest with its square. `rj_spread_ps` is the sum in power of the two parts. It is an estimate from the model, not a simulated jitter.

The pump's small-signal gain is the secant of its charge from -50 to +50 ps (`pump_gain_zero_ua`), beside the mean of the long-pulse source and sink currents of the `pump` run (`pump_current_ua`).

## Present loop

Run: `signoff sim signoff/sscg.toml model --corner X --samples 0` at each corner, working tree on top of f0144ee, `pfdcp` extracted and every other block schematic, parameters measured in that run.

| Figure | tt | ss | ff |
|---|---|---|---|
| `rj_spread_ps` (ps rms) | 29.82 | 18.02 | 44.51 |
| `rj_spread_modulator_ps` (ps rms) | 28.44 | 15.58 | 43.50 |
| `rj_spread_random_ps` (ps rms) | 8.94 | 9.05 | 9.43 |
| `rj_rms_ps`, integer mode (ps rms) | 8.90 | 9.00 | 9.40 |
| `spread_tracking_ps`, not counted (ps rms) | 32.2 | 50.8 | 21.9 |
| `pump_gain_zero_ua` (uA) | 58.8 | 45.7 | 73.7 |
| `pump_current_ua` (uA) | 49.5 | 39.9 | 61.4 |
| Closed-loop -3 dB bandwidth (MHz) | 2.28 | 1.84 | 2.54 |

The pump's gain within 50 ps of zero error is 15 to 20% above its long-pulse current. A run of the bench at tt on the same tree before the charge run was added, with ideal pulses in the plant, gave 26.56 ps for the modulator's share, so the measured curve adds about 2 ps there. The bandwidth sets the rest: ff, with the widest loop, is the worst. The plant's nonlinear pump also lowers the peak reduction slightly (13.64 dB at tt against 13.68 dB with ideal pulses), and every row that the bench already had is still met.

The charge run took 0.78, 0.85 and 0.74 CPU minutes at tt, ss and ff in these runs, and the spread figures add about 0.05 CPU minutes to the model's report. The whole bench took 4.88, 5.01 and 6.30 CPU minutes, against 4.97, 3.93 and 4.74 for f0144ee itself run the same way on the same machine (`MODEL_BENCH_WORKERS=1`, the machine shared with other work). The totals move by more than the charge run between runs, so the charge run's own time is the cost to compare with the minute allowed.

## Loop variants

Run: `python3 -m model.study TT.json SS.json FF.json --folder build/work/model/study2` on the same working tree (11.0 CPU minutes for all variants and corners), where the three files are the parameter files written by the bench runs above (for their charge curves only). Every other parameter is the committed corner set in `model/corners/`, from the run of 58c7296 (schematic), so the present loop's figures differ slightly from the table above. Lock time is the bench's own run of the logic in Icarus around the plant, at the bounds of the `vco_start` rows.

| Variant | Closed-loop -3 dB (MHz) | Margin (degrees) | `rj_rms_ps` | `rj_spread_ps` | its modulator share | Lock time (us) |
|---|---|---|---|---|---|---|
| (a) present loop | 2.28 / 1.84 / 2.55 | 51.4 / 47.5 / 53.3 | 8.9 / 9.0 / 9.4 | 29.8 / 18.0 / 44.7 | 28.5 / 15.6 / 43.7 | 17.7 |
| (b) R3 five times | 2.18 / 1.72 / 2.54 | 40.9 / 36.5 / 43.9 | 10.2 / 10.6 / 10.5 | 22.9 / 16.0 / 31.9 | 20.5 / 12.0 / 30.2 | 17.7 |
| (b) R3 ten times | 1.91 / 1.49 / 2.27 | 31.1 / 26.7 / 34.6 | 12.1 / 12.8 / 12.1 | 19.7 / 16.3 / 25.1 | 15.5 / 10.0 / 22.0 | 17.7 |
| (c) loop gain halved | 1.04 / 0.88 / 1.14 | 58.2 / 55.8 / 59.6 | 14.8 / 14.3 / 15.8 | 17.6 / 15.7 / 20.6 | 9.5 / 6.5 / 13.2 | 17.7 |
| (d) (c), oscillator 3 dB quieter | 1.04 / 0.88 / 1.14 | 58.2 / 55.8 / 59.6 | 10.8 / 10.6 / 11.5 | 14.4 / 12.5 / 17.5 | 9.5 / 6.5 / 13.2 | 17.7 |
| (e) (c), linear pump | 1.04 / 0.88 / 1.14 | 58.2 / 55.8 / 59.6 | 14.8 / 14.3 / 15.8 | 16.6 / 14.9 / 19.8 | 7.6 / 4.0 / 12.0 | 17.7 |
| (f) (c), pump current set for 1 MHz | 1.00 / 1.00 / 1.00 | 58.6 / 53.9 / 60.2 | 15.1 / 13.4 / 16.9 | 17.7 / 15.1 / 20.7 | 9.2 / 6.9 / 11.8 | 17.7 |
| (g) (f), oscillator 3 dB quieter | 1.00 / 1.00 / 1.00 | 58.6 / 53.9 / 60.2 | 11.1 / 10.0 / 12.3 | 14.5 / 12.2 / 17.1 | 9.2 / 6.9 / 11.8 | 17.7 |
| (h) (g), R3 three times | 1.00 / 1.00 / 1.00 | 53.7 / 47.3 / 56.1 | 12.2 / 11.0 / 13.5 | 14.4 / 12.7 / 16.2 | 7.6 / 6.3 / 9.0 | 17.7 |

Each cell gives tt / ss / ff, jitter in ps rms. Lock time is 17.68 us in every case, because the band search and the lock detector's windows set it, not the loop's settling.

Variant (c) doubles every time constant of the filter on the same capacitors. The resistors double and the pump current falls to a quarter, so the loop gain at each scaled frequency halves and the shape is kept. The V-to-I pole and the PFD's sampling delay stay where they are, so the margin rises. The pump cell is taken as scaled with its current (narrower devices at the same overdrive), so its charge curve and its noise current density scale with it. Variant (d) lowers only the ring's own phase noise (source `oscillator`), not its bias.

| Element | tt | ss | ff |
|---|---|---|---|
| Pump current (uA) | 12.37 | 9.99 | 15.33 |
| R2 (kOhm) | 26.98 | 32.05 | 22.76 |
| C1 (pF) | 60.00 | 66.97 | 53.34 |
| C2 (pF) | 1.500 | 1.685 | 1.326 |
| R3 (kOhm) | 19.97 | 23.71 | 16.85 |
| C3 (pF) | 0.751 | 0.845 | 0.667 |

These are the committed corner values with R2 and R3 doubled (27 and 20 kOhm nominal) and the pump at a quarter of its present current (12.4 uA nominal). The capacitors are unchanged.

## Findings

Lowering the R3-C3 pole alone cuts the modulator's share but costs 10 to 20 degrees of margin and raises the oscillator's share, and it leaves 16 to 32 ps. Halving the loop gain brings the modulator's share to 6.5 to 13 ps, but the oscillator's noise, no longer suppressed from 1 to 2.5 MHz, rises to 13.5 to 15.3 ps, which also puts the integer-mode `rj_rms_ps` at or over its 15 ps limit. The loop variants alone therefore do not meet 15 ps at any corner but ss. Once the loop is near 1 MHz, the pump's nonlinearity is worth 1.2 to 2.5 ps of the modulator's share and under 1 ps of the total (variant (e) against (c)).

Between the present loop and (c), `--sweep 1.2,1.4,1.6,1.8` (time constants longer by that ratio, the pump current lower by its square, no lock-time run) gives:

| Ratio | Closed-loop -3 dB (MHz) | `rj_rms_ps` | `rj_spread_ps` |
|---|---|---|---|
| 1 (present) | 2.28 / 1.84 / 2.55 | 8.9 / 9.0 / 9.4 | 29.8 / 18.0 / 44.7 |
| 1.2 | 1.86 / 1.53 / 2.06 | 10.1 / 10.0 / 10.6 | 23.3 / 15.5 / 33.5 |
| 1.4 | 1.56 / 1.30 / 1.72 | 11.2 / 11.1 / 11.9 | 19.8 / 14.6 / 27.1 |
| 1.6 | 1.34 / 1.13 / 1.47 | 12.4 / 12.1 / 13.2 | 18.1 / 14.6 / 23.4 |
| 1.8 | 1.17 / 0.99 / 1.29 | 13.6 / 13.2 / 14.5 | 17.5 / 15.0 / 21.4 |
| 2 (c) | 1.04 / 0.88 / 1.14 | 14.8 / 14.3 / 15.8 | 17.6 / 15.7 / 20.6 |

With the present oscillator the least `rj_spread_ps` is therefore about 17.5 ps at tt, 14.6 ps at ss and 20.6 ps at ff, at 1 to 1.3 MHz of closed-loop bandwidth, and halving the gain puts the integer-mode figure at ff over its 15 ps limit (15.8 ps, and 16.9 ps at exactly 1 MHz). With the oscillator 3 dB quieter and the bandwidth set to 1 MHz at each corner, tt and ss meet 15 ps (14.5 and 12.2 ps) and ff does not (17.1 ps, or 16.2 ps with R3 three times larger). At ff the modulator's share stays near 12 ps at 1 MHz, against 9 ps at tt, because its smaller capacitors put the R3-C3 pole higher and its pump's gain near zero is 20% above its long-pulse current. Meeting 15 ps at ff needs the oscillator quieter than 3 dB, a linear pump, or both.

The tracking lag grows as the square of the loop's time constants: it is 22 to 51 ps in the present loop and 85 to 190 ps with half the gain. It is deterministic and periodic at 31.25 kHz, so it is not jitter, but the phase error at the PFD carries it, so a lock check with spread on, such as the spread ramp's error that Design review, R18 asks for, will see it.

## Bandwidth alike at every corner

The pump current is a voltage over res_high_po matched to R2, so Icp R2 is constant (Design review, R5), and what remains of the bandwidth's spread is the oscillator's gain (200 to 248 MHz/V in the committed corner sets) and the filter's capacitors. With the (c) filter, the current that puts the closed-loop -3 dB point at 1.0 MHz is 11.95, 11.23 and 13.71 uA at tt, ss and ff, against 12.37, 9.99 and 15.33 uA from the present scaling, which gives 1.04, 0.88 and 1.14 MHz (`current_for_bandwidth` in `model/study.py`).

The current could be set against the oscillator's gain by the logic, since the gain is what spreads. During the band search the counter can measure the chosen band at vmid and at a second preset level (for example 100 mV above vmid), which gives the local gain from two count windows. A pump trim of a few binary-weighted current steps on the pump's reference, set so that Icp Kvco R2 stays constant, then keeps the matched Icp R2 product and removes the gain's spread. At 6% steps the current is within 3% of its target. The capacitor spread, which moves the filter's zero and poles, is not corrected this way. None of this has been designed or simulated.

## Not done

The model alone was run. The loop filter, the pump current and the oscillator were not changed, so the present loop's `rj_spread_ps` stays over 15 ps at every corner. The pump cell of variant (c) is assumed to scale with its current. Its charge curve and noise at a quarter of the current should be measured once such a cell exists. The lock time does not separate the variants, because the sequencer's fixed windows set it.
