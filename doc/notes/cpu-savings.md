# Band table read only where the search depends on it

The model bench read all 32 band codes at vmid before it chose the lock band, in ten chains of a symmetric chain decomposition (note "Band table read slow after a bit is cleared"). The table took 2.0 CPU minutes at tt and ss on the extracted PFD and pump. The loop bench runs the same block measurements for its parameters, and the planted fault on the bias filter bypass reruns the model bench at every corner, so the table was paid for nine times in one sign-off run.

## Cause

Only a few rows of the table reach a figure. The lock band and the lock time depend on the codes that the logic's band search tries, and the lock time depends on them closely, because the ring's phase runs on through each trial's 72 reference cycles into the lock. The other rows are reported but enter no figure of the model bench or the loop bench.

A prediction alone is not good enough for those rows. The bank is binary weighted, and the longest chain (codes 0, 1, 3, 7, 15 and 31) sets one more bit a step, so it gives each bit's share of the period. Predicted that way, the 26 other codes fell within 1.0% of the full table at tt, ss and ff (model bench at b456e41 and at d68804b). That moved the lock band at ss to code 4 for code 3 and at ff to code 19 for code 20. With only the search's ideal path measured, one of the four settling cases at ss locked at cycle 695 instead of 663, because the search counts 64 fb edges and its path branched at code 4 (0.04% below 750 MHz) onto code 6, which was predicted 0.9% off.

## Fix

The bench now reads the longest chain as before and predicts every code bit by bit. It then measures every code that the search may try, following both branches wherever a trial lies within 3% of 750 MHz, and every code predicted within 2.5% of it. Each of these is read on its own chain of the full decomposition, run only up to the last code needed, with the step that the whole chain takes, so a measured code reads exactly as it did in the full table. The other rows keep their prediction, and the bench lists in its log which codes were measured. A measured code more than 1.5% off its prediction makes the bench measure the whole bank.

Lock times computed by the logic around the loop plant, from the tt and ss parameter files of the full table with every unmeasured row replaced by its prediction, were unchanged: cycle 663 in all four settling cases at both corners.

## Results

These are `signoff sim signoff/sscg.toml model` runs on the circuits of d68804b, before and after the change (at tt and in one run at ss the noise decks still carried the Newton limit described below, which changed none of their figures), all on the extracted PFD and pump with the other blocks schematic, with `MODEL_BENCH_WORKERS=1`, three runs at a time on a machine shared with about ten other ngspice runs. CPU minutes on this machine moved by up to 20% between runs of the same deck, so compare the table's own minutes rather than the totals.

| Corner | Table CPU minutes, before | Table CPU minutes, after | Codes measured | Saved a run |
|---|---|---|---|---|
| tt | 2.01 | 1.09 | 18 | 0.9 |
| ss | 1.95 | 0.56, 0.82 | 12 | 1.1 to 1.4 |
| ff | 2.06, 2.25 | 1.46 | 15 | 0.6 to 0.8 |

Where two figures are given, they are from two runs of the same deck. The loop bench at tt, run to the end of its block measurements on main at eb9dcd8 and on the branch rebased onto it, took 3.0 and 2.5 CPU minutes for them, its table 2.00 and 1.34. The model bench, its fault rerun and the loop bench each run the table, so the whole sign-off run saves about 3 x 2.7 = 8 CPU minutes.

Every measured code read the same frequency as in the full table at all three corners, to the 0.01 MHz that the log prints, and so did the lock band, its curve over the control range, the lock point and the pump (12 codes at tt, 6 at ss and 9 at ff besides the longest chain). The lock band was 11, 3 and 20 before and after. At tt and ss every figure of the model bench was unchanged, the lock time included (17.68 us, cycle 663 in all four settling cases), except `vmid_v`, which moved from 0.848071 to 0.847735 V at tt and from 0.805633 to 0.805213 V at ss. It is the mean of vmid over the chains that were run, and over the ten chains of the full table the chains' own means spread from 0.8475 to 0.8487 V at tt and from 0.8051 to 0.8061 V at ss, so the new values lie inside that spread. At ff no run before the change finished, because a noise deck ran past its limit (see below). Its lock band, curve, lock point, gain and pump were the same as before, and the logic around the loop plant locked at cycle 663 in all four settling cases with the after run's parameters, both as they stand and with every predicted row set back to its full-table frequency.

The loop bench's parameters at tt (band, lock voltage, gain, pole, pump and filter) were the same before and after. Its closed-loop runs start from the lock voltage and its model comparison starts in lock, so vmid does not enter them.

The predicted rows differ from the full table by up to 1.0%. They enter no figure of the model or loop benches. The logic bench reads the committed parameter files, whose band table is partly predicted once they are regenerated, and its cases set the bank at fixed offsets from the target.

## Not saved

The three noise decks of the PFD's and the divider's edges (reference buffer, PFD flip-flops, divider's last cell) cost more than the band table at d68804b. With the drawn PFD and pump extracted in them, every point of their DC sweeps fell back to dynamic gmin stepping (164 notes in each deck's log, for 80 sweep points and two operating points). They took 4.4 CPU minutes at tt and 7.9 at ss, against 0.2 at tt on the schematic at b456e41, and at ff one deck ran past the 5 minutes that the bench allows it, which failed the bench. Raising ngspice's Newton limit for a sweep point (`itl2=2000`) and a shunt on every node (`rshunt=1e15`) did not remove the gmin stepping in the sign-off run's HSPICE compatibility mode, and the first made the decks slower, so neither is kept. These decks now take the PFD's schematic (commit 8eb25d0), which removes the cost; its saving is not counted here.

The `vco_start` bench's runs were checked for repeated work and none was found: its probe sizes the steps, and its settled, bias start and release runs each read a different state (note "Oscillator start bench: integration check" gives the integration study). The `vco` bench needs every code of its own band table for the band edges and overlap, and the impulse-sensitivity run's 21 kicks are samples that the jitter estimate needs.
