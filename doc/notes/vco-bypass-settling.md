# Bias filter not settled when the band search starts

At ss the oscillator ran 4.13% slow at the start of the band search, 2.56 us after bias enable, and then drifted for about 20 us once `settle` fell. The bypass across the filter resistor was a minimum transmission gate, and the diode that sets the filtered gate (gn) carried only 10 uA. At the gate's level of about 0.8 V the PMOS half of the gate is nearly off, so the minimum NMOS alone charged the 12 pF filter, and the 10 uA diode needed about 1 us just to slew it there. What was left decayed through the 1.9 MOhm resistor with the filter's 23 us time constant after the release.

The diode branch now carries 40 uA (XMB2 four times XMB1, XMB3 w = 16, XRB1 a quarter of its resistance), so the sink's mirror ratio is 11 instead of 44 and its current is unchanged. The bypass NMOS is w = 4 (about 1 kOhm at ss), with a half-size dummy on gf driven by the inverted `settle` to take up its channel charge at the release. The filter itself (1.9 MOhm and 12 pF) is unchanged, so its noise corner and the pumped-charge figures of the note on the filtered sink gate still hold. The extra 30 uA costs 54 uW at tt.

The `vco_start` bench now starts as the chip starts (bias enable at 0, `settle` high until 2.56 us) and measures the first microsecond after `settle` falls, at code 10 and 0.85 V.

| Corner | Gate error at the release (%) | Start error (%) | Drift (ppm/us) | Run |
|---|---|---|---|---|
| tt | 0.0021 | 0.011 | -2.0 | `vco_start`, schematic, with the corrector as a load |
| ss | 0.0078 | 0.021 | -33.7 | `vco_start`, schematic, with the corrector as a load |

The two runs above took 12.0 and 10.8 CPU minutes. The bench was then cut to fit its 3 CPU minutes (see the bench's figures in the README).
