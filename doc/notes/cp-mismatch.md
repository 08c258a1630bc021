# Pump mismatch under device mismatch

With a one-unit replica (10 uA) against five-unit main devices written with m = 5, six mismatch samples at tt (tt_mm, seeds 1 to 6) gave up/down mismatch of 0.7 to 6.0%, two of them above the 5% that the architecture allows under mismatch. The replica's single unit set the error, and ngspice gives an instance with m = 5 one random draw, so the main devices did not average either. The replica is now a full copy of the main branch, every unit is a separate instance, and the PMOS unit grew from 6/0.5 to 10/1 um, which gives 0.04 to 3.0% over eight samples.
