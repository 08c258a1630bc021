# Jitter window just after the check's start

The check run lasted four reference cycles, the first carrying the 15 ps start offset, and `dj_pp_ps` was read over cycles 1 to 3 with a straight line removed. The loop's correction of that start, and anything slower than about 80 ns, looked like a line over three cycles, so the figure could not tell the start's tail from jitter (Design review, R22).

The check run now lasts ten reference cycles. The correction sign is still read on cycles 0 to 2, and `dj_pp_ps`, `dj_trend_pp_ps`, `power_mw` and `check_frequency_error_ppm` are read over cycles 5 to 9, five cycles after the start's kick, with only a straight line fitted to the cycle means removed. The run's span grows from about 180 to about 330 ns, which is most of the bench's added CPU time. At tt (working tree on top of f0144ee, `signoff sim signoff/sscg.toml loop --corner tt`, `build/work/loop-bench/tt1`) the phase error moved from +6.7 ps on cycle 0 to -6.3 ps on cycle 1 and back to +4.2 ps on cycle 9, `dj_pp_ps` was 2.75 ps with a trend of 0.70 ps, and the check took 9.9 CPU minutes, against 5.3 for four cycles in the last CI run.
