# Loop bench run time and the two-run method

The whole transistor deck of the loop (every block, the kit buffers, the modulator in d_cosim) was timed on 200 ns at tt with a largest step of 6.67 ps, the 200 steps a VCO cycle that the jitter figure needs. With the model files that signoff includes it took 3.3 CPU minutes. The bench needs about 6.6 us of loop time (80 ns to find the first fb edge, 2 us of settling, the 1.5 us integer hold and 3 us after the divide step), so a whole run would take about 6.6 / 0.2 x 3.3 = 109 CPU minutes at one corner, plus about 3 minutes for the band search. That is over the 30 minutes a corner allowed for a whole run, and over the bench's own 90-minute limit.

The loop bench therefore uses the two-run method at tt, ss and ff:

| Run | Blocks on transistors | Largest step | Span | Figures |
|---|---|---|---|---|
| settling | bias, pfd, cp, lf and the kit buffers; oscillator and divider behavioural, fitted to the transistor oscillator at the corner; corrector and output buffer behavioural | 26.7 ps | settle, hold, divide step | `lock_error_ps`, `step_settled_ps`, `modulus_mean`, `initial_phase_error_ps` |
| check | every block | 6.67 ps | ten reference cycles from the settled filter voltages | `check_count_errors`, `check_correction_sign`, `dj_pp_ps`, `power_mw` |

The corrector and output buffer lie outside the loop and only load the oscillator, so they are behavioural in the settling run. At 750 MHz their edges would otherwise hold the step near 7 ps for the whole run.

The oscillator is fitted by the bench itself from short runs of the bias and the transistor oscillator (loaded by the divider chain and the corrector) at vmid and at vmid plus and minus 50 mV, in the band that the search picked. The bench prints which run each figure comes from.
