# Start bench slow at ff

The `vco_start` bench took 16.4 CPU minutes at ff against 7.4 at tt, and the coarse bias start alone took 9 of them against 2 at tt. The ring at ff runs only 17% faster than at tt, so the step count should have grown by about as much. The ff corner runs at -40 C, where the edges are steep against a 5-step cycle. The output overshot to about 2.1 V and -0.07 V on every edge, the truncation error check rejected the step even at trtol = 40, and the step fell to 2 to 27 ps and then grew back by doubling. The 2.11 us bias start needed 28947 time points (about 9800 at the largest step), 5423 rejected steps and 23 Newton iterations a point.

The cost follows the temperature, not the process. The first 0.1 us of the bias start at ff with 10 steps a cycle needed 939 time points, no rejected step and 7504 iterations at 25 C, against the figures below at -40 C. Removing the divider cell from the load cut the iterations at -40 C by about 40%, so both the ring and the divider's dynamic nodes take part. Runs of the first 0.1 us at ff, -40 C, showed the trend with the number of coarse steps a cycle.

| Coarse steps a cycle | Time points | Rejected | Iterations | Seconds |
|---|---|---|---|---|
| 5 | 1325 | 240 | 30749 | 30.1 |
| 10 | 1461 | 164 | 26286 | 22.8 |
| 15 | 1592 | 61 | 17610 | 15.8 |
| 20 | 1889 | 8 | 13400 | 12.6 |
| 30 | 2793 | 1 | 14863 | 14.1 |

At tt the first 0.3 us of the bias start cost about the same at 5 and at 20 steps a cycle (16.8 and 17.6 s), because 5-step cycles needed 13 iterations a point there too. Changing the integration method to gear, the iteration limit (itl4) or the current tolerance (abstol) did not help.

## Coarse runs at 20 steps a cycle

The whole bench was run with 20 coarse steps a cycle. The bias start at ff fell from 9.0 to 4.8 minutes of wall time, and the bench from 16.4 to 11.8 CPU minutes, but the figures at tt moved far more than the 10% that a change of run time may cost, so the bench keeps 5 steps a cycle.

| Corner | Coarse steps a cycle | Start error (%) | Drift (ppm/us) | CPU minutes |
|---|---|---|---|---|
| tt | 5 | 0.0015 | -11.6 | 7.4 |
| tt | 20 | 0.0036 | +17.7 | 8.8 |
| ff | 5 | 0.0055 | -23.0 | 16.4 |
| ff | 20 | 0.0073 | -17.0 | 11.8 |

Note that the drift changed sign at tt only because the handed-over state was integrated more finely. The 0.45 us of fine steps before the release therefore does not remove the coarse run's imprint to better than about 30 ppm/us, which is more than the drift itself. The drift row's limit of 50 ppm/us is still met in every run, but the figure must be read as bounded, not resolved, until the fine run before the release is lengthened or the coarse run is made fine enough that its own figure no longer moves.

These figures are from the `vco_start` bench by `signoff sim`, schematic, on a machine shared with four other ngspice runs. The ss corner was not run with 20 coarse steps a cycle.

## Later finding

The handed-over state was not the cause of the moving drift figure. The edge count in each window was (note "Start bench drift set by the edge count"), and with each window read from a fit through every edge the two integrations agree within a few ppm/us. The bench now runs its bias start at 20 steps a cycle.
