# Check run pulling in during its jitter window

The first transistor check runs started 50 ps off and read the time interval error over all ten of their cycles, so the jitter figure held the loop's correction of that start and of the oscillator's start-up drift (43.8 ps at ss and 31.2 ps at ff). A later version handed the settling run's state over, measured the transistor oscillator in a 45 ns prerun and moved the control voltage by its error, but the prerun's window still held the band plates' start transient, and the retuned run drifted by 7 ps a cycle (35 ps over seven cycles at tt).

The check run now starts from the settling run's filter state moved to the control voltage at which the transistor oscillator, started the same way and at the same time step, runs at 750 MHz. That frequency and the plates' running levels are the asymptotes of an 80 ns run at the lock voltage, extrapolated from three windows. The check's start error is the settling run's own error at the handover plus 15 ps, which shows the correction sign on the first two cycles. The jitter is read over the next three whole reference cycles with only a straight line removed, fitted to the cycle means so that a pattern that repeats every cycle does not tilt it, and the trend left in the cycle means is printed beside it. A trend that is a large share of the jitter means that the start has not settled.
