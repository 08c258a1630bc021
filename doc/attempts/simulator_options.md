# Simulator options for the corrector decks: attempts

The corrector's three testbenches take about a quarter of the CPU time of the sign-off run, so the simulator's own options were tried on them before any bench was shortened. Each run repeated a deck of the sign-off run of commit ca3b271 in its own folder, with the start-up file that signoff writes (`SPICE_USERINIT_DIR` at that run's `build/signoff/sscg/spice`), one at a time beside at most three other jobs on the eight-core machine. A repeat of a deck with that start-up file gave the sign-off run's figures exactly; without it (no `ngbehavior=hsa`) the same deck gave settled duties up to 0.39% apart, so every comparison below uses it.

The trim search deck is sample 1 at tt of the `dcc` bench; the sweep deck is `dcc_sweep` at tt. "Largest code change" compares the settled duty of each code in the sweep with the same code in the plain run.

| Option | Trim search, CPU s | Its figures against the plain run | Code sweep, CPU s | Largest code change in the sweep |
|---|---|---|---|---|
| none (`method=trap klu`, step at most 27 ps) | 68.9 | (same as the sign-off run) | 121.6 | (same as the sign-off run) |
| `bypass=1` | 47.6 | code for 58% 13 instead of 14, duty within 0.03% | 91.6 | 1.38% (58% input, near the top codes that stop the output), 0.30% at 50% |
| `method=gear` | 118.2 | duty within 0.3% | | |

Two more options were run without the start-up file, against a plain run made the same way (75.5 CPU s):

| Option | Trim search, CPU s | Its figures against that plain run |
|---|---|---|
| `trtol=14` | 71.1 | duty within 0.17% |
| step at most 54 ps | 69.1 | codes 49 and 32 instead of 48 and 31 |

None was adopted. Device bypass saves a third, but it skips a device whose terminal voltages moved less than the tolerance since its last evaluation, and the corrector's sense integrators and cleared plates move by a few millivolts a cycle, so settled duties near the stopping codes moved by more than a code's step. A coarser step or a looser truncation check saves under a tenth, because most time points fall on edges, and Gear's method takes more steps. In the trim search, load evaluation took 73% of the run and each time point 4.4 Newton iterations (29390 time points, 962 equations).

## The loop bench's check run

The check run grew from four to ten reference cycles (Design review, R22), and it is the largest part of the `loop` bench. Its largest time step was raised from 100 to 67 steps a 750 MHz cycle, with the lock run's step moved with it, in one `signoff sim signoff/sscg.toml loop --corner tt` run of commit 33e0d79 with the step changed, beside the unchanged bench of commit d821c19 (the same loop runs; the commit between them only adds the whole run's fitted tail). Both ran at the same time on the shared machine.

| Step a cycle | Check run (CPU minutes) | `dj_pp_ps` | `check_frequency_error_ppm` | Bench (CPU minutes) |
|---|---|---|---|---|
| 100 | 8.2 | 2.74 | 33.0 | 20.6 |
| 67 | 8.0 | 2.95 | 36.9 | 20.3 |

It was not adopted. The run spends its steps on the ring's edges, where the truncation check and not the largest step sets them, so the larger step saved 2% and moved the jitter by 0.2 ps.
