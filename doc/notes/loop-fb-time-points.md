# Time points across the fb edges

With fb driven through two kit inverters from the behavioural accumulator, the first offset runs at tt settled with dips of 70 to 118 ps (fb early) on one cycle in about seven, against a steady -10 to -30 ps between them (`build/work/loop-bench/ab-driven` with the accumulator's sharp edge, `ab-soft` with its edge slowed to 0.37 ns). The record of each dip showed a single time step of 190 to 280 ps from before the accumulator's edge to the middle of the inverters' switching. At the settling step of 500 ps the solver does not always cut its step at the accumulator's edge, because the source has no charge of its own, and the inverters then switch from a state they never passed through. The dips followed the beat between the step and the reference period.

The offset run now adds a source that only sets time points, on a node of its own, at 100 ps spacing from 0.7 ns before to 0.3 ns after each fb edge that the modulator's plan predicts (`edge_marks`). With it the same run settled smoothly from +39 ps to -32 ps, with no dip (`ab-marks`), in 2.66 CPU minutes against 2.48 for the same run with fb from the ideal source.
