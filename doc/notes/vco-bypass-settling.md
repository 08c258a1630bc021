# Bias filter not settled when the band search starts

At ss the oscillator ran 4.13% slow at the start of the band search, 2.56 us after bias enable, and then drifted for about 20 us once `settle` fell. The bypass across the filter resistor was a minimum transmission gate, and the diode that sets the filtered gate (gn) carried only 10 uA. At the gate's level of about 0.8 V the PMOS half of the gate is nearly off, so the minimum NMOS alone charged the 12 pF filter, and the 10 uA diode needed about 1 us just to slew it there. What was left decayed through the 1.9 MOhm resistor with the filter's 23 us time constant after the release.

The diode branch now carries 40 uA (XMB3 w = 16, XRB1 a quarter of its resistance), 12 uA from the bias and 28 uA from the temperature-compensating loop described in the note on the band over temperature, so the sink's mirror ratio is 12 instead of 44. The bypass NMOS is w = 4 (about 1 kOhm at ss), with a half-size dummy on gf driven by the inverted `settle` to take up its channel charge at the release. The filter resistor is unchanged and its capacitor is now 18 pF. The extra 30 uA in the diode branch and the loop's own 24 uA cost about 100 uW at tt.

## Bench

The `vco_start` bench starts as the chip starts: bias enable at 0, `settle` high until 2.56 us, code 10 at 0.85 V, with the first divider cell on the output. The bias start runs at 5 steps a cycle and hands every node voltage to a run at 50 steps a cycle that begins 0.45 us before `settle` falls and ends 1 us after it. The start error is the mean frequency over the first 0.1 us after the release against a settled run (bias on from an operating point with the bypass held), and the drift is the change from that window to the last 0.1 us of the first microsecond.

Note that the frequency takes about 0.4 us to recover from the coarse steps. With 10 ns and then 0.25 us of fine steps before the release, the recovery still showed as 0.1% of start error and up to -58 ppm/us of drift at ss, while the frequency after the recovery moved by about -13 ppm/us.

## Results

| Corner | Gate error at the release (%) | Start error (%) | Drift (ppm/us) | CPU minutes |
|---|---|---|---|---|
| tt | 0.0017 | 0.0015 | -11.6 | 7.4 |
| ss | 0.0008 | 0.0008 | -16.3 | 6.3 |
| ff | 0.0071 | 0.0055 | -23.0 | 16.4 |

These figures are from the `vco_start` bench by `signoff sim`, schematic, on a machine shared with other runs. The bench is over its 3 CPU minutes at every corner, most of all at ff, where code 10 runs at 899 MHz and every microsecond at 50 steps a cycle costs more.
