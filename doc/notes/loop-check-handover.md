# Check run started off its running state

At ff the check run's transistor oscillator ran about 1100 ppm slow against the lock run's prediction, so its phase error moved from -2 to +69 ps over the four compared cycles and its jitter window held part of the pull-in (trend 3.2 of 8.4 ps, `int/loop-ff`). The check started its ring from the operating point with the starved ground and band plates set by `.ic` to their mean levels over the lock run's last windows, extrapolated. A mean level is not the state of a node that swings with the ring, and the ring started from those levels ran 0.85 MHz slower than the lock run had at a lower control voltage.

The lock run now writes every node voltage at its end (ngspice's `wrnodev`), and the check starts every node of the IP from that file, with settle low and only the filter's nodes taken from the settling run and moved to the control voltage for 750 MHz. The ring therefore continues from the lock run's state.

Started in lock, the check's first cycles no longer showed the correction sign, because the error varied by under 1 ps over them and the bench stopped at tt. Only the first reference edge of the check now carries the 15 ps start offset, from a single pulse in series with the periodic source, so the first cycle's error stands apart from the next ones, which follow the settled error.

At ss the check still pulled in (`logicloop/loop-ss-single`): its ring ran +1116 ppm before the loop closed and its phase error moved from -32.6 to -82.6 ps over cycles 1 to 4. The filter's move to the start voltage (-10.3 mV at ss, against -5.2 mV at tt and +1.6 mV at ff) reaches the ring only through the starved ground's pole (4.2 MHz at ss), so the ring starts near the lock run's own frequency. The move's prediction was also off: continued for 80 ns at the start voltage, the ring ran at 750.54 MHz, not 750.0 MHz. Two hand runs of the ss decks tried other cures and are not kept. The lock run carried on to 120 ns reached 751.8 MHz and gave the same extrapolation (752.0 MHz). Solving the control path's nodes (`sv`, `pv`, `nv`) at the operating point instead of taking them from the file started the ring at 744.7 MHz against 750.0 MHz from the whole file, because their running levels differ from their DC levels. Both hand runs lacked the `.spiceinit` that `signoff sim` writes (`ngbehavior=hsa` among others), which alone moved the ss check's ring by 0.1% from the same node file, so a deck rerun by hand must carry it.

Where the move exceeds 8 mV the bench now continues the lock run for another 80 ns at the start voltage (`retune`, 2.1 CPU minutes at ss) and starts the check from its end, at the voltage that this second run puts at 750 MHz (-2.7 mV further at ss). At tt and ff the move is smaller and the second run is not made.

`check_frequency_error_ppm` is now the output's mean frequency against 750 MHz over the jitter window, which shows whether the check ran in lock. Read from the same `check.dat` files it is -552 ppm for `int/loop-ff` and +625 ppm for `logicloop/loop-ss-single`.

The runs below are of the committed bench on the filter of 60 pF and 1.5 pF, through `signoff sim` at each corner.

| Corner (run) | `check_frequency_error_ppm` | Phase error, cycles 1 to 4 | `dj_pp_ps` | `dj_trend_pp_ps` |
|---|---|---|---|---|
| tt (`logicloop/loop-tt`) | -31.0 | -3.3, -2.4, -1.6, -0.7 ps | 1.93 | 0.01 |
| ss (`logicloop/loop-ss`, with the second lock run) | +25.2 | +9.1, +7.7, +7.3, +7.5 ps | 2.82 | 0.32 |
| ff (`logicloop/loop-ff`) | +43.9 | -14.7, -16.8, -17.9, -18.3 ps | 2.24 | 0.44 |

On the earlier filter of 45 pF and 2.5 pF the same check gave -10.3 to -7.5 ps at tt (`logicloop/loop-tt-1e63465`, trend 0.08 of 1.99 ps), -5.1 to -5.8 ps at ss (`logicloop/loop-ss-retune`, trend 0.48 of 3.17 ps) and -17.8 to -16.7 ps at ff (`logicloop/loop-ff-1e63465`, trend 0.20 of 1.88 ps).
