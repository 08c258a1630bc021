# Filtered sink gate pumped by the ring's ripple

After `settle` fell, the oscillator's frequency kept moving at a steady rate, because the filtered gate (gf) of the fixed sink ramped away from its diode (gn). The sink draws no DC gate current at any vgnd from 0 to 0.5 V in a DC sweep at tt, ss and ff, because the kit's model has no gate tunnelling. While the ring runs, though, the gate current averaged over whole cycles was 2.2 nA at ss (band 31, 20 ps steps), which is charge pumped into the 176 um sink's gate by the ripple on vgnd through its nonlinear capacitance. The figure fell to 1.5 nA at 10 ps steps, so part of it comes from the simulator's integration, but the benches and the loop deck see it all. The 6 pF filter capacitor integrated it at 0.3 mV/us, and the 3.8 MOhm resistor would have held gf about 8 mV from gn.

The decoupling on vgnd is now 2.1 pF instead of 0.52 pF, which cut the pumped current to 0.24 nA at ss. The filter is now 1.9 MOhm and 12 pF, which keeps its 23 us time constant (7 kHz) and the bypass, and halves both the ramp rate (I/C) and the standing offset (I R, now 0.46 mV at ss). The ring runs about 1% faster at a given code because its virtual ground is stiffer.

The runs held the oscillator alone at a control voltage of 0.85 V through 10 kOhm at band 10, with the real bias, `settle` high for 0.5 us from the operating point and then low. The slope is a straight-line fit to the frequency in 50 ns windows from 0.55 to 2.0 us.

| Corner | Slope before (ppm/us) | Slope after (ppm/us) | gf - gn after release, new filter |
|---|---|---|---|
| tt | +207 | +107 | within 0.001 mV over 1.5 us |
| ss | +775 | +198 | -0.25 to -0.27 mV over 1.5 us |
| ff | +110 | +56 | within 0.002 mV over 1.5 us |
| ss, band 31 | +915 | +79 | -0.27 to -0.24 mV over 1.5 us |

Band 31 has no cleared bit, so its figures show the bias alone.

The larger capacitor takes longer to charge through the bypass. In the vco_start bench at tt, gf was still 0.95 mV below its settled level 2.56 us after bias enable, and the start of band search ran 0.24% slow against the 0.3% limit, so the start-up margin is small and must be checked at ss and ff.

The vco bench gives bands from 464 to 1086 MHz with at least 17.0% overlap at tt (211 MHz/V at lock, 1.14 mW), and from 458 to 1046 MHz with 9.8% at ss. Lock at tt moved from 0.866 V to 0.822 V at band 10.

Most of the drift that remains at band 10 comes from the bottom plates of the cleared band bits (see the note on band plates charging after the ring starts).
