# Output phase floor of the plant in fractional mode

In fractional mode the event-driven plant's output phase lies above the modulator's noise through the linear loop below about 400 kHz. With the plan's values it reads -117 dBc/Hz from 50 to 150 kHz, 22 dB over the linear loop, and it follows the linear loop from 1 to 10 MHz, where the plant's own check is made.

The floor is the loop's, not the solver's. The plant's pieces were cut from 2 ns to 0.1 ns and the band curve made straight, and the floor stayed within 0.1 dB, because the filter and oscillator between events are solved in closed form. The pump delivers each comparison's charge as a pulse that starts at the earlier edge, so the charge arrives about half the phase error after the reference edge. The modulator moves the phase error by up to several oscillator periods (several nanoseconds), and the delay of each charge grows with its own size. That term goes as the square of the phase error, whatever its sign, and folds the modulator's shaped noise from near half the reference frequency down into the loop band, where the loop passes it as it passes the reference's own phase noise. A transistor loop does the same, so the linear theory is the wrong reference below the crossover.

The effect on the figures is small. From 10 kHz to 1 MHz the floor integrates to under 0.4 ps rms at 750 MHz, and the random-jitter row is taken in integer mode, where the modulator is off. In a 100 kHz resolution bandwidth the floor lies near -67 dBc, against the spread carrier's peak near -13.7 dB, so the peak reduction does not move. The spread depth is fitted to the cycle-averaged frequency over whole profile periods, where the floor averages out. The model bench prints the floor from 50 to 150 kHz (`plant_floor_dbc_hz`) and its excess over the linear loop (`plant_floor_excess_db`) beside the check from 1 to 10 MHz.
