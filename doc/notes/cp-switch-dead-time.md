# Sink switch dead time at zero phase error

With its four switch gates at equal size, the drawn pump put -2.1 fC a cycle on out at zero phase error at tt. The NAND gates' falling outputs led the NOR gates' rising outputs by about 45 ps. That lead turns the up pair's out switch on before its dump switch turns off, but it turns the down pair's dump switch off before its out switch turns on. During that gap ns floated while the sink drew 50 uA, fell by 0.12 V, and the sink took the charge back from out once its out switch closed. A weaker pull-up on the down out switch's gate hid the error at tt, but it left -0.58 fC at ss on the earlier drawing and -1.26 fC at ss and -40 C on the last one, because it lengthened the gap instead of removing it, and the gap's effect moves with process and temperature.

The switch gates are now cross-coupled in pairs at one size. The gate that turns a dump switch off waits for the out switch's gate, and the gate that turns an out switch off waits for the dump switch's gate. The enable turns both dump switches on, and the PFD holds up and dn low while the enable is low. The zero-error charge of the extracted cell is now 0.30, 0.57 and -0.36 fC at tt, ss and ff in the charge-against-phase deck. Mismatch spreads it by 1.0 to 1.7 fC (one sigma over six samples at tt, ss, ff and ss at -40 C), against 1.2 to 1.6 fC on the committed cell.
