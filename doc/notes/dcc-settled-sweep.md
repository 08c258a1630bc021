# Settled code sweep of the corrector

The dcc_sweep testbench holds every code for four cycles at 42, 50 and 58% inputs into 150 fF and takes the mean of the second and third. On the schematic (working tree on top of ede35ab, corner runs) it gives:

| Corner | Largest step (%) | Smallest step (%) | Code 0 at 58%, code 63 at 42% (%) | Stopped codes | Lowest plate (V) |
|---|---|---|---|---|---|
| tt | 1.63 | 0.13 | 44.14, 55.06 | 1 | -0.30 |
| ss | 2.58 | 0.25 | 43.21, 56.14 | 7 | -0.59 |
| ff | 0.78 | -0.28 | 46.94, 51.68 | 0 | -0.17 |

With a 58% input the top codes bend and then stop the output: at tt the step from code 61 to 62 is 1.63% and code 63 stops it, and at ss codes 57 to 63 stop it. These codes are reached only through the trim override or by tracking. At 42 and 50% the largest settled steps are 0.59 to 0.78% at the three corners, and about a third of the 63 steps exceed 0.5% at tt and ss, although the mean step is 0.42 to 0.47%. At ff two steps fall below zero. The second and third cycles of a code agree within 0.03% at tt at 42 and 50%, but differ by up to 0.35% at tt with a 58% input and by 0.31 to 0.44% at ff, so the steps there carry that spread.

A code change made while c is high leaves the newly cleared plates at ground with c near the supply, and the next fall of c pushes them down: -0.59 V at ss, against -0.29 V in the earlier sweep, which changed every code while c was low.

Not fixed yet. The step needs a bank whose delay stays linear up to code 63 at a 58% input, and the plates need a defined level while cleared (design review, R4 and R13).
