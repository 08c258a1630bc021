# Trim step spread by the MIM corner and the bias current

The range of the trim bank at a 50% input is +-14.7% at ss and 125 C but only +-5.0% at ff and 125 C, and at ss and -40 C the output stops. A code's delay goes as C Vtrip / I. The ramp current is 52 times the bias current, which goes as the thermal voltage over a res_high_po resistor and rises about 77% from ss at -40 C to ff at 125 C. The kit's MIM corners move the capacitance per area by 11.5% and the edge term by 95 nm, so a 1.15 um unit is 2.58 fF at the low corner and 4.34 fF at the high one, a ratio of 1.68. With the resistor's 1.34 from low to high, a code's delay spreads by 2.25 between ss and ff before temperature counts, while the trip point of the present inverter hardly moves (0.755 to 0.774 V over the corners and temperatures). Any current made of a voltage over a kit resistor keeps the R C product.

Not fixed yet. A ramp current made of the bank's own units, charged once a cycle (a switched-capacitor reference), held the range within 1.23 over -40 to 125 C at tt, but the sources' drain charge and the reference switches' junctions left a spread of 2.37 over the corners, at higher power. The attempts and their figures are in `doc/attempts/ramps.md`.

Figures: scratch runs of the corrector with its wire loads, working tree on top of ede35ab, every code held four cycles at 42, 50 and 58% inputs.
