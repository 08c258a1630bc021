# Extracted PFD and pump: static offset and excess gain

With the pfdcp drawn at commit 7245d0e extracted into the loop, the lock error rose to 168.6 ps at ss (row 100 ps) and the model's divide step error to 28.4% at tt and 26.3% at ss (row 20%), against 59.1 ps and 6.7 and 6.0% on the schematic (`loop` bench, settling run). The transistors as drawn are not the cause: the extracted netlist without its wiring capacitors delivers the schematic's charge to within 0.3 fC a cycle. The wiring is 5 to 27 times the estimated loads, and it does two things. The cell sinks 1.7 fC a cycle at zero phase error at tt, so the loop settles with fb late (58.9 ps at tt, 137.4 ps at ss). The 17 to 20 fF on each pump switch gate line, driven by unit gates (2.9 units for the up out switch), lets the wider of two pulses deliver 2.5 to 3.3 fC more than its current gives, so the gain near lock is about 64 uA where the model takes the 49.5 uA of long pulses, and the transistor loop recovers from the fractional steps faster than the model.

The fix is in the pump's switch gates and their drawing. The four gates are three times the unit gate and are drawn next to the switches, with the up and down gates mirrored about the enable inverter. The switch gate lines now carry 9.8 to 13.7 fF, up and dn 14.3 and 13.7 fF, and upb and dnb 16.3 fF each. Faster, shorter gate lines brought the gain back near the long-pulse current, but the cell then sank 2.1 fC a cycle at zero error. The pull-up that turns on the down out switch was therefore made weaker (XGDO, 1.25 units against 3), which delays the sink's start by the amount needed to cancel most of that charge.

The charge runs below use the deck described on the page on the loop on the extracted PFD and pump (pump output held at the corner's locked vctrl, `signoff extract signoff/pfdcp.toml pfdcp`), at tt. Each figure is the charge delivered in one reference cycle, and the columns after the first give the change from zero error.

| pfdcp | Zero error (fC) | +50 ps | -50 ps | +200 ps | -200 ps | +1 ns | -1 ns |
|---|---|---|---|---|---|---|---|
| drawn at 7245d0e, unit gates | -1.70 | 3.56 | 4.07 | 12.37 | 13.24 | 52.42 | 54.65 |
| gates three times the unit, beside the switches (f467786) | -2.13 | 2.77 | 2.82 | 10.71 | 10.83 | 49.91 | 50.86 |
| XGDO pull-up at 1.35 units (8ab4980) | -0.35 | 2.82 | 2.96 | 10.81 | 11.18 | 50.06 | 51.25 |
| XGDO pull-up at 1.25 units (d690771) | -0.15 | 2.83 | 3.00 | 10.85 | 11.29 | 50.10 | 51.38 |

The gain near lock (the 50 ps columns) fell from 71 and 81 uA to 57 and 60 uA, within 17% of the long-pulse current, where it had been up to 48% above it. At 8ab4980 the zero-error charge was -0.58 fC at ss and +0.11 fC at ff, with the output held at 0.664 and 0.884 V.

With the cell of d690771 extracted, the `loop` bench (KLU, `signoff sim signoff/sscg.toml loop --corner C`) met every row at every corner. The lock error was 62.9, 98.5 and 33.9 ps at tt, ss and ff, with fb settling 36.8, 66.2 and 18.5 ps late, and the divide step 15.4, 16.4 and 8.0%. The phase step was 6.6 to 8.9% and the deterministic jitter 1.87 to 3.38 ps. At ss the lock error is within 1.5 ps of its row, and fb still settles later than on the schematic (32 ps), so part of the offset remains at ss. The figures of each run are on the page on the loop on the extracted PFD and pump.
