# Extracted PFD and pump: static offset and excess gain

With the pfdcp drawn at commit 7245d0e extracted into the loop, the lock error rose to 168.6 ps at ss (row 100 ps) and the model's divide step error to 28.4% at tt and 26.3% at ss (row 20%), against 59.1 ps and 6.7 and 6.0% on the schematic (`loop` bench, settling run). The transistors as drawn are not the cause: the extracted netlist without its wiring capacitors delivers the schematic's charge to within 0.3 fC a cycle. The wiring is 5 to 27 times the estimated loads, and it does two things. The cell sinks 1.7 fC a cycle at zero phase error at tt, so the loop settles with fb late (58.9 ps at tt, 137.4 ps at ss). The 17 to 20 fF on each pump switch gate line, driven by unit gates (2.9 units for the up out switch), lets the wider of two pulses deliver 2.5 to 3.3 fC more than its current gives, so the gain near lock is about 64 uA where the model takes the 49.5 uA of long pulses, and the transistor loop recovers from the fractional steps faster than the model.

The fix belongs to the drawing and the pump's gate drivers: stronger drivers for the four switch gate lines, and equal wiring on the up and dn paths (up has 21.2 fF and dn 16.3 fF). Commit f467786 made the four gates three times the unit and drew them beside the switches, and commit 8ab4980 weakened the pull-up of the down out switch's gate to cancel the sink. On that cell the loop bench gave a divide step error of 14.1, 16.0 and 9.9% at tt, ss and ff, within its row, and a lock error of 101.3 ps at ss, still 1.3 ps over its row. The figures and the charge runs are on the page on the loop on the extracted PFD and pump.
