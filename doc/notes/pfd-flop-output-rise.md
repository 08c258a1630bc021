# PFD pulse end and the pump's gain near zero error

The drawn cell delivered 15 to 20% more charge per picosecond of phase error within 50 ps of zero than for long pulses. The pump followed the drawn up and dn pulse widths to within 0.3 fC, but the flip-flop set first ended its pulse up to 9 ps later than the other. Each flip-flop's output NOR (x=2) still had q 0.15 V below the rail 300 ps after it rose, so the flip-flop set later started its fall from a lower level when the common reset arrived, and crossed the driver's threshold sooner. The output NOR's series pull-up is now 3 um a device (`pfd_nor2 x=2 xp=3`), which brings the gain within 50 ps of zero to 1.09, 1.06 and 1.10 times the long-pulse current at tt, ss and ff. The rest of the excess has not been traced.
