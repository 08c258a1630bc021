# Preset switch size against the vmid buffer's margin

With 4 um preset switches the vmid buffer had 48 degrees of phase margin at ff into the 45 pF load, and with 1 um switches the filter was still 3 mV from vmid at the end of the 64-cycle preset at ss. A small switch resistance pushes the zero that it forms with C1 above the buffer's crossover, and at mid-rail the transmission gate is nearly NMOS alone, so its resistance reaches 4.5 kOhm at ss. The Miller capacitor was raised to 7.2 pF and the switches set to 6 um (C1) and 3 um (vcp), which settles C1 within 1 mV in 0.9 us at ss and keeps 62 degrees at ff.
