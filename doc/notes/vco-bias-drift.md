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

The larger capacitor took longer to charge through the minimum bypass, which left the band search 4.13% slow at ss. The note on the bias filter's settling describes the fix (a 40 uA diode branch and a wider bypass).

The figures above are those of the first loop's oscillator. Since then the decoupling on vgnd returns to vdd (see the note on the supply ripple spur), cleared band plates are parked at vmid, and the filter capacitor is 18 pF, which cuts the ramp that the pumped current makes on gf by a third. The drift after `settle` falls is now measured by the `vco_start` bench at every corner.
