# Loop bench run time and the two-run method

The whole transistor deck of the loop runs at its largest time step almost everywhere (every step of a 45 ns open-loop run at 6.67 ps was at that limit), so its cost goes as the step, at about 22 to 29 ms a time point on a loaded machine. At 100 steps a 750 MHz cycle that is about 4 CPU minutes for 100 ns, so the 6 us that the rows need would take about four CPU hours a corner. The `loop` bench therefore uses the two-run method at tt, ss and ff, and one whole run at tt is kept outside CI (see the page on the whole transistor loop).

| Run | Blocks on transistors | Largest step | Span | Figures |
|---|---|---|---|---|
| model bench's measurements, without its noise runs | bias, oscillator, divider, corrector, pump, filter | the model bench's own | its own | lock band, lock voltage and gain, pump currents, filter, for the stand-in and the model |
| lock run | every block, loop open, filter at the lock voltage | 13.3 ps | 80 ns | oscillator frequency and the band plates' running levels, extrapolated |
| settling | bias, PFD, pump, filter and the kit buffers; oscillator and divider as one phase accumulator | 500 ps | 168 reference cycles: 1 ns start error, settling, a 1 ns reference step, the 0.5% divide step | `lock_error_ps`, `phase_step_error_pct`, `divide_step_error_pct` with the model |
| offset | as the settling run, fb through two kit inverters, modulator on fb without the logic | 500 ps | 160 reference cycles: integer lock from the estimated offset, then the triangle from its model error | `static_offset_ps` on cycles 64 to 96, `spread_ramp_error_ps` on cycles 16 to 64 of the ramp less the model's share, each with its tail bound |
| check | every block | 13.3 ps | open loop to the first fb edge after 8 ns, then 10 reference cycles | `check_correction_sign` on cycles 0 to 2, `dj_pp_ps` and its trend on cycles 5 to 9, `power_mw`, `check_count_errors` |

The phase accumulator counts two units a divider period, eight output cycles for the unit around the fb edge and modulus - 8 for the other, with a weight that is smooth and odd about each boundary. Each period is then exactly 16 + p output cycles to within 0.003 cycles at 500 ps steps, and fb rises where the accumulator crosses an even number, so the step is no longer held to the 750 MHz waveform. The settling run still spends about 150 time points a reference cycle around the PFD's and the kit buffers' edges, so it costs about 6 CPU minutes. Loosening `reltol` to 3e-3 cut its time points by a quarter but moved the 1 ns start transient by up to 88 ps, so the default is kept.

The check run's cost is set by its span. It starts open, stops at 35 ns, takes the last fb rising edge and alters the reference, the loop enable and the modulator's reset so that the next fb edge meets the reference with the settling run's error plus 15 ps, and resumes. That places the reference without a second run up to the same edge.

CPU minutes of the bench through `signoff sim`, with other runs on the same machine:

| Corner (run) | Model bench's measurements | Lock run | Settling run | Check run | Whole bench |
|---|---|---|---|---|---|
| tt (`loop-tt5`) | 5.9 | 2.3 | 5.1 | 6.6 | 19.9 |
| tt (`loop-tt6`, the committed bench) | 7.5 | 3.6 | 5.2 | 7.2 | 23.5 |
| ss (`loop-ss1`) | 7.2 | 2.1 | 3.2 | 4.5 | 17.1 |
| ff (`loop-ff1`) | 9.6 | 4.3 | 5.3 | 10.1 | 29.4 |

The three corners run the same decks, and the spread in their times (3.2 to 5.3 minutes for the settling run, 4.5 to 10.1 for the check run) follows what else ran on the machine. The ff run, beside another loop run, the whole run and other runs, is over the 25 minutes that a bench may take.

## Model measurements without the noise runs

The bench now takes its parameters from the model bench's `loop_parameters()`, which runs the same code as the model bench without the impulse-sensitivity and device-noise runs (about 1.1 CPU minutes at ff in the model bench's own run). The loop uses none of their results, because the model comparison drives the event-driven plant, which reads no noise. The model bench itself still makes every run, and its unit tests pass. It was not rerun. The runs below were made with both corners side by side and a load of about 4 on the machine:

| Corner (run) | Model bench's measurements | Lock run | Settling run | Check run | Whole bench |
|---|---|---|---|---|---|
| tt (`loopcpu/loop-tt`) | 7.2 | 3.8 | 5.6 | 5.8 | 22.5 |
| ff (`loopcpu/loop-ff`) | 8.3 | 5.2 | 5.5 | 7.8 | 26.7 |

Every printed figure at tt equals that of `loop-tt6`, and every one at ff equals that of `loop-ff1` except `check_frequency_error_ppm` (-1096 against -982 ppm), which is read over the ring's first nanoseconds and is not used for a row. The six rows are met at both corners. The model measurements took more time than before under the heavier load (band table 2.47 against 2.20 CPU minutes at tt), so the saving of the noise runs is hidden in these totals, and the bench stays over 18 CPU minutes at both corners and over 25 at ff.

The model measurements still hold the lock point's 500 ns run after settle falls, which gives the settling fit and is nearly all of the lock point's 2.8 to 4.2 CPU minutes. The loop does not use that fit either, because settle never falls in the plant during the comparison. Only the two short runs beside it give the gain and the lock voltage. The lock point's drift span is fixed inside the block measurements, so that run is still made.

