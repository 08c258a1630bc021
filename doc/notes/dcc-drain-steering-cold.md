# Corrector range halved at ss and -40 C

In the second netlist each code unit ran all the time, and its current was steered at the drain into one of the two NMOS diodes by NMOS switches gated from the local supply. At tt, ss and ff the range was -11 to +12% of duty against code 32 (scratch runs, 45 to 47% inputs), but at ss and -40 C it fell to -4.8 and +5.1%. The diodes sit near 0.9 V there, so a switch with its gate at 1.66 V has under 0.8 V of gate drive against a threshold near 0.8 V with body effect, and the code units hardly reach their diodes.

Each code unit is now a pair of PMOS units switched at their sources from the local supply, one into each diode, with the same switch on the fixed units. The switches see the full supply as gate drive at every corner, and the pair's two sources move in opposite directions at a code change, so little charge reaches the gate line.
