# Integer-mode jitter at two crossings after the vgnd decoupling was raised

With the decoupling from vgnd to vdd (XCD1) at 3.1 pF, the `model` testbench at the crossings gave 21.9 ps of integrated jitter at `ss_cold` and 24.5 ps at `ff_rc_high`, against the 15 ps row (`make crossings`, commit a67dfc8). The same testbench on the same commit with XCD1 back at 2.1 pF gave 13.97 and 11.55 ps. At tt, ss and ff the row is met with either value (8.11 to 8.76 ps in the sign-off run of a67dfc8).

At `ss_cold` the larger decoupling moved the lock from band 3 at 0.726 V to band 2 at 0.638 V, where the V-to-I's pole falls from 4.6 to 2.7 MHz and the ring runs on less current. At `ff_rc_high` the band and lock voltage stayed, but the measured impulse sensitivity of n1 rose from 5.8 to 9.7 ps/fC. The band count and the impulse-sensitivity runs both start the ring from a kick and read it while vgnd is still settling over the decoupling, which at `ss_cold` reads the count 3% low with 2.1 pF and 13% low with 6.3 pF. Part of the rise may therefore come from the testbench and part from the ring, and the two were not separated.

The cause is not fixed. The fix is either to let the ring settle before the band count and the impulse-sensitivity runs read it, which then judges the decoupling that the start drift needs, or to put XCD1 back to 2.1 pF, which leaves the drift at `ss_rc_low` at 50.3 ppm/us against its 50 ppm/us row.
