# Loop bench run time and the two-run method

The whole transistor deck of the loop (every block, the kit buffers, the modulator in d_cosim) was timed on 200 ns at tt with a largest step of 6.67 ps, the 200 steps a VCO cycle that the jitter figure needs. With the model files that signoff includes it took 3.3 CPU minutes. The bench needs about 6.6 us of loop time (80 ns to find the first fb edge, 2 us of settling, the 1.5 us integer hold and 3 us after the divide step), so a whole run would take about 6.6 / 0.2 x 3.3 = 109 CPU minutes at one corner, plus about 3 minutes for the band search. That is over the 30 minutes a corner allowed for a whole run, and over the bench's own 90-minute limit.

The loop bench therefore uses the two-run method at tt, ss and ff:

| Run | Blocks on transistors | Largest step | Span | Figures |
|---|---|---|---|---|
| settling | bias, pfd, cp, lf and the kit buffers; oscillator and divider behavioural, fitted to the transistor oscillator at the corner; corrector and output buffer behavioural | 26.7 ps | settle, hold, divide step | `lock_error_ps`, `step_settled_ps`, `modulus_mean`, `initial_phase_error_ps` |
| check | every block | 6.67 ps | ten reference cycles from the settled filter voltages | `check_count_errors`, `check_correction_sign`, `dj_pp_ps`, `power_mw` |

The corrector and output buffer lie outside the loop and only load the oscillator, so they are behavioural in the settling run, which keeps their 750 MHz edges out of its time steps.

The band is found by a binary search over short runs (40 ns) of the bias and the transistor oscillator, loaded by the divider chain and the corrector, with vctrl on vmid. The oscillator is then fitted by the bench itself from three 240 ns runs in that band at vmid and at vmid plus and minus 50 mV, read from 40 ns on, which is the span of the check run. The bench prints which run each figure comes from.

A settling run at 53 ps steps took 13.3 instead of 16.9 CPU minutes at tt and gave 20.6 instead of 19.2 ps of lock error, so the 26.7 ps step (50 steps a cycle) was kept.

The bench's CPU time, measured through signoff sim and the same decks run by hand:

| Corner | Band search and fit | Settling run | Check run with its first-edge run | Whole bench |
|---|---|---|---|---|
| tt | 9 min | 17.9 min | 8.8 min | about 36 min |
| ss | 9 min | 18.1 min | 8.3 min | about 36 min |
| ff | 10 min | 20.3 min | 11.3 min | about 42 min |

Every corner finishes well inside the bench's 90 minutes.
