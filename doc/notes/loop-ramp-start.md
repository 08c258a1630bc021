# Spread ramp started from lock

In a steady ramp of the triangle the loop holds a constant phase error, which makes the pump's mean current charge C1 at the ramp's rate. Started from integer lock, the loop reaches that error only through its slow R2 C1 tail, about 160 reference cycles at ss, which the bench cannot pay for. The offset run therefore starts the ramp close to its settled state, and the start was worked out on the event-driven model with the committed corner parameters.

Moving the reference by the model's ramp error on the ramp's first edge was not enough. The mean error over cycles 32 to 64 of the ramp then still differed from the settled ramp error by 5.0 ps at tt, 20.0 ps at ss and 0.5 ps at ff, because the mean pump current that the new error sets also drops across R2 and steps the oscillator's frequency at once. The profile now starts R2 C1 times the reference frequency counts down the triangle (30 at tt, 40 at ss, 23 at ff), held there by the profile register until spread is raised, so that the divider asks for the frequency that the drop gives. Scanned over the start count at ss, the model's leftover fell from 20 ps at count 0 to 5.3 ps at 40 and 0.2 ps at 50, and at ff from 3.7 ps at 10 to 0.1 ps at 20 and 30. The scatter between neighbouring counts comes from the divider's pattern, not from the start.

The MASH pattern moves each fb edge by up to two output cycles. Near the top of the triangle the fraction is within 1.5% of a whole number, so the pattern changes over tens of reference cycles, and the loop follows much of it. In the first run of the bench at tt (`build/work/loop-bench/tt1`) the divider's residual against the ideal ratio crept from 0.05 to 0.44 output cycles over the ramp's first 56 cycles before it fell back by two. Taking each edge's residual out of the phase error therefore took out what the loop had followed as well, and it left the mean over the window 10 to 20 ps off. The bench now keeps the measured error as it is and takes out the share that the model's run of the same moduli and the same start puts into the window (+21.1 ps at tt, -1.2 ps at ss and +15.8 ps at ff with the committed corner parameters). The tail bound that it prints adds 0.3 of that share, because the transistor pump's gain near lock is up to a fifth above the model's. The window is 48 cycles long, after the first 16 cycles of the ramp.
