# Corrector reference stopped with its own clock

The first netlist of the current-starved corrector took the switched capacitor's two phases from the corrector's input and its own output (`out`). In the first run at tt, started with the unit gate line above its running level, the ramps were too slow to toggle `out`, so the capacitor was never emptied. The amplifier then saw r above vref, raised the gate line further and cut the unit current to zero, and the output never started (scratch run of the first netlist, 700 ns at tt, code 32).

The phases now come from the input alone: the capacitor is emptied while `in` and `in` delayed by two gates are both high, and filled from r while both are low. The reference then runs whenever the oscillator does, whatever the ramps do.
