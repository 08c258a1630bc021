# Phase margin lost to the V-to-I's pole

The oscillator's control path has 1.8 pF on its mirror node nv (XCV1), which takes up the ripple that XMV3's drain junction injects there. With the diode XMV4's small transconductance this is a pole within a decade of the loop's crossover, and the model held no such pole, so it printed 52 to 53 degrees of margin.

The model bench now fits a single pole to the small-signal response of nv to vctrl from 0.1 to 10 MHz at the lock voltage (an `.ac` in the filter deck), and both the linear loop and the event-driven plant carry it. The pole is lowest where the V-to-I runs at the least current: 7.9 MHz at tt (lock at 0.83 V), 4.2 MHz at ss (0.67 V) and 12.0 MHz at ff (0.88 V). With it the margin is 44.4, 40.7 and 46.2 degrees, so the fix of the design review's R5 (at least 45 degrees at the highest-gain corner) still holds at ff, while ss loses 12 degrees against the plan.

A smaller XCV1, more current in XMV4, or a filter zero placed lower would each restore the margin. XCV1 was sized for the supply ripple (row `ripple_spur` of the `vco` bench), which has only 2.4 dB to spare at ss, and two oscillator changes were tried at ss first. A standing 16 uA in XMV4 from the bias mirror raised the pole to 8.0 MHz and the margin to 48.8 degrees, but it brought the bias's unfiltered noise into the ring's current (random jitter 22.4 ps). A low-threshold XMV1 raised the pole to 6.7 MHz, but its larger gain lifted the crossover with it, for 42.1 degrees.

The filter took the fix instead: C1 from 45 to 60 pF puts the zero near 200 kHz, and C2 from 2.5 to 1.5 pF moves its pole above the V-to-I's. The model bench then gives 51.4, 47.5 and 53.3 degrees at tt, ss and ff, with crossover 1.16, 0.94 and 1.32 MHz and the V-to-I's pole unchanged.
