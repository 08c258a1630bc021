# Pump switch-gate attempts

The drawn PFD and pump cell put about 2.1 fC a cycle on the sink side at zero phase error when its four switch gates had equal sizes. The committed cell of f0144ee cancelled that with a weak pull-up on the gate of the down out switch (XGDO at 1.25 units). The attempts below looked for a cell whose zero-error charge is small with equal gates, and whose charge stays linear through zero phase error.

Every run is the extracted cell in a scratch copy of `signoff/sscg.toml` with its own drawing, `signoff sim <copy> charge --corner tt --samples 0`, working tree on top of f0144ee. The scratch deck is the pump testbench with fb moved once a cycle through 0, 0, -25, +25, -50, +50, -100, +100, -200, +200, 0, +1000, -1000, +2000 and -2000 ps, and each cycle's net charge integrated on the pump current. "Zero" is the charge of the second and of the eleventh cycle, both with fb aligned. "Gain" is the least-squares slope of the charge over the points within 50 ps, and "long" is the mean of the up and down currents taken from the 1000 and 2000 ps points. The same cell gives results that differ by up to 0.3 fC between two runs of the deck with different saved vectors, so the last digit of the charge is not significant.

| Attempt | Switch gates (NMOS scale, PMOS scale) | Zero (fC) | Gain (uA) | Long (uA) | Gain / long |
|---|---|---|---|---|---|
| committed, f0144ee | NAND2 and NOR2 at 3, XGDO pull-up 1.25 | -0.13, -0.10 | 56.1 | 47.0 | 1.19 |
| A | NAND2 and NOR2, all at (3, 3) | -2.12, -1.94 | 53.5 | 46.9 | 1.14 |
| B | as A, both NOR2 pull-ups at 6 | -8.89, -8.75 | 50.4 | 47.0 | 1.07 |
| C | all four gates at (2.2, 3) | -2.60, -2.41 | 54.5 | 46.9 | 1.16 |
| D | all four gates at (1.8, 3) | -2.88, -2.73 | 54.1 | 46.9 | 1.16 |
| E | NAND2 at (1.8, 3), NOR2 at (3, 3) | -2.35, -2.18 | 54.3 | 46.8 | 1.16 |
| F | NAND2 at (1.2, 3), NOR2 at (3, 3) | -2.43, -2.29 | 54.6 | 46.8 | 1.17 |
| G | up gates strong pull-down (3, 1.5), down gates strong pull-up (1.5, 4) and (1, 3) | -2.67, -2.61 | 50.7 | 46.9 | 1.08 |
| H | as G, milder: (3, 2), (2, 3) and (1.5, 3) | -2.21, -2.06 | 53.5 | 46.8 | 1.14 |
| X | cross-coupled pairs, NOR2 for the up pair and NAND2 for the down pair, all (3, 3), enable left off the pump gates | -0.60, -0.42 | 54.5 | 46.7 | 1.17 |
| Y | as X with the inputs of each stack in the other order | -0.66, -0.65 | 57.1 | 46.6 | 1.23 |
| Z | as X, with the enable on the dump gates (NOR3 and NAND3) | 0.35, 0.66 | 54.7 | 46.8 | 1.17 |
| Z with the PFD's output NOR pull-up at 3 | as Z | 0.30, 0.48 | 51.2 | 46.8 | 1.09 |

The probed waveforms of A showed the cause. The NAND's falling output leads the NOR's rising output by about 45 ps. For the up pair that turns the out switch on before the dump switch turns off, but for the down pair it turns the dump switch off first, so ns is left floating while the sink keeps drawing 50 uA and falls by 0.12 V. The sink then takes that charge back from out through the out switch over the next 200 ps. Weakening or strengthening one gate type moves the dead time from one pair to the other (C to H), and a stronger NOR loads upb and dnb so much that its output does not get faster (B). The committed weak pull-up made the dead time so long that ns fell by 0.17 V, the sink cascode lost current, and the loss happened to cancel the charge at tt.

Cross-coupling each pair shortens the dead time at both edges whatever the gate sizes, because the gate that turns a switch off waits for the gate that turns the other switch on. The wait ends at the logic threshold of the waiting gate, below the 1.2 V that the NMOS switches need, so ns still falls by 64 to 90 mV at the start of a down pulse (77 mV at tt, against 0.12 V in A), while pu moves by under 35 mV. The zero-error charge of the scratch deck stays within 0.9 fC at tt, ss and ff.

The remaining gain error near zero came from the PFD, not the pump. In attempt Z the pump's charge followed the drawn pulse widths to within 0.3 fC, but the flip-flop set first ended its pulse up to 9 ps later than the other, because its output had risen closer to the rail by the time the reset arrived. A pull-up of 1.5 times the pull-down's scale on the flip-flops' output NOR (`pfd_nor2 x=2 xp=3`) brought the gain near zero from 1.17 to 1.09 times the long-pulse current at tt. A full x=3 NOR, tried on the extracted netlist with its widths edited, gave 1.13 at ±50 ps and was not kept.

Two other orders of the gates along the row were drawn to bring the four gate lines closer than the kept drawing's 15.4 to 21.4 fF (extracted, sw_dn_out lightest and sw_dn_dump heaviest). With the out gates beside the enable inverter and the dump gates outside them, the lines came to 16.6 to 19.7 fF, but the zero-error charge at tt went to -1.30 fC and the gain near zero to 1.24 times the long-pulse current, so that order was not kept. With both out gates first, the drawing delivered only 18.9 uA on long up pulses. It was not put through LVS, and was dropped. The lines of the kept drawing are therefore still unequal.
