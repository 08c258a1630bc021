# Oscillator still slow at release when cold

At the `ss_cold` crossing (ss devices, -40 C, 1.71 V, high passives) the `vco_start` testbench found the oscillator 0.55% slow when `settle` fell and still rising by 7209 ppm/us, and at `ff_rc_high` (ff devices, -40 C, 1.89 V, high passives) 0.13% slow and rising by 1410 ppm/us. The filtered sink gate was within 0.02% of its settled level at the release in both, so the sink was not the cause.

A coarse run of the bias start at `ss_cold` (20 steps a cycle, 3.3 us, with `settle` held high) recorded the bias nodes. The ring's frequency follows vmid, not the sink's gate.

| Time after enable (us) | Frequency (MHz) | vmid (V) | Filtered gate (V) |
|---|---|---|---|
| 0.4 | 591.5 | -0.003 | 0.839 |
| 1.0 | 605.7 | -0.003 | 0.844 |
| 1.6 | 608.7 | 0.019 | 0.845 |
| 2.0 | 619.5 | 0.316 | 0.845 |
| 2.4 | 637.1 | 0.649 | 0.845 |
| 2.8 | 647.5 | 0.804 | 0.845 |
| 3.0 | 647.8 | 0.807 | 0.845 |

vmid stayed at ground for about 1.5 us after the bias was enabled, then ramped at about 0.7 V/us and settled near 2.8 us, after the release at 2.56 us. The oscillator sees vmid through the parked band plates. With vmid at ground the largest cleared plate's bottom node averaged 0.15 V, against 1.33 V once vmid had settled, and the ring ran about 6% slow.

## Cause

A run of the bias generator alone at `ss_cold` recorded the vmid buffer's nodes. vmid was loaded by 200 kOhm and 0.5 pF in place of the plates, and the icp, ivco and idcc outputs by p-channel diodes.

| Time after enable (us) | vmref (V) | Tail (V) | vga (V) | vgb (V) | vmid (V) |
|---|---|---|---|---|---|
| 0.02 | 0.079 | 0.272 | 1.144 | 0.916 | 0.003 |
| 0.1 | 0.327 | 0.000 | 1.142 | 0.964 | 0.001 |
| 0.3 | 0.609 | 0.019 | 1.116 | 0.992 | -0.001 |
| 0.6 | 0.755 | 0.104 | 0.893 | 0.934 | -0.004 |
| 0.9 | 0.791 | 0.131 | 0.636 | 0.636 | -0.014 |
| 1.2 | 0.802 | 0.138 | 0.495 | 0.495 | 0.100 |
| 1.5 | 0.805 | 0.141 | 0.490 | 0.490 | 0.348 |
| 1.8 | 0.806 | 0.142 | 0.487 | 0.487 | 0.598 |
| 2.1 | 0.808 | 0.156 | 0.502 | 0.502 | 0.785 |
| 2.4 | 0.807 | 0.163 | 0.511 | 0.511 | 0.807 |

While the bias is off, vga is held at the supply, vgb at ground, and vmid floats. At enable XMBS joins the two gates, but as an n-channel device it lifts vgb only to about 0.9 V, so XMBN pulls vmid to ground at once while XMBP stays off. The fall of vmid couples through the 7.2 pF Miller capacitor and takes vga down to 1.14 V. The error amplifier then has no tail current until vmref passes about 0.65 V (0.3 us), because both of its inputs are below threshold. From there it slews vga down to 0.49 V at its tail current, with vmid still held at ground through vgb, and then slews vmid up at 0.7 V/us. In all, the Miller capacitor's voltage has to go from -1.14 V to its running +0.30 V, about 10 pC at the tail's 5 uA. vmid came within 1 mV of its final level 2.30 us after enable.

## Fix

While the bias is off, vmid and vga are now held at ground, so the Miller capacitor starts with no charge, against a running 0.13 to 0.30 V over the corners. XMBP's gate gets its own node behind an n-channel switch (XMBSP, as XMBS on XMBN's side), and that node is held at the supply, so XMBP stays off and no current flows. At enable XMBP lifts vmid and vga together until the output stage balances near its running gate level, which leaves vmid about 0.3 V low at `ss_cold` (0.51 V at 0.1 us), and the amplifier moves it the rest of the way once vmref is up. vmid then follows the divider, which itself needs about 1.4 us to come within 1 mV. The loop filter and the oscillator's control input, which hang on vmid through the preset switches while the bias is off, now rest at ground.

A first fix held vmid at the supply instead, with vga. It started the capacitor empty as well, but it put the filter and the oscillator's control input at the supply while the bias was off, which raised the current that the oscillator draws in that state from 0.43 to 0.78 mA at tt in a scratch deck started from its operating point, and it left the start with the filter attached at 2.41 us at `ss_cold` (see below).

The same bias-alone deck gave these times from enable until vmid stays within 1 mV of its final level.

| Corner | Before | With the fix | vmref, with the fix | With the fix and the filter |
|---|---|---|---|---|
| `tt` | 1.75 us | 1.25 us | 1.16 us | 1.25 us |
| `ss` | 2.04 us | 1.64 us | 1.51 us | 1.55 us |
| `ff` | 1.28 us | 0.96 us | 0.89 us | 0.99 us |
| `ss_cold` | 2.30 us | 1.49 us | 1.37 us | 1.57 us |
| `ff_hot` | 1.18 us | 1.02 us | 0.95 us | 0.99 us |
| `ff_rc_high` | 2.21 us | 1.62 us | 1.49 us | 1.58 us |
| `ss_rc_low` | 1.16 us | 0.97 us | 0.90 us | 0.91 us |

With the first fix, copies of the `vco_start` testbench's bias start deck, extended to 3 us with vmid recorded, put vmid (averaged over 50 ns) within 1 mV of its final level 1.5 us after enable at `ss_cold` and 1.65 us at `ff_rc_high`, close to the bias-alone figures, and the ring's coupling put 2.9 and 4.8 mV peak to peak on it. These copies were not run again on the present fix.

The extra switch adds 5% to vmid's first dip under a 20 uA load step (69.8 against 65.8 mV at `ss_cold` without the filter) and leaves the settling unchanged (393 against 399 ns to 2% at `ss_cold`, 823 against 827 ns with the filter). vmid's noise from 1 kHz to 10 MHz rises by 0.3% at tt, and by 6% when integrated to 1 GHz.

## Results

The `vco_start` testbench ran at the crossings and at tt, ss and ff on the schematic netlist of commit 57c118e.

| Corner | Error at release (%) | Drift (ppm/us) | CPU minutes |
|---|---|---|---|
| `tt` | 0.0016 | -1.2 | 5.0 |
| `ss` | 0.0020 | -9.2 | 5.8 |
| `ff` | 0.0027 | 1.5 | 10.5 |
| `ss_cold` | 0.064 | 4.1 | 5.3 |
| `ff_hot` | 0.0028 | -7.3 | 7.9 |
| `ff_rc_high` | 0.0045 | 32.7 | 6.0 |
| `ss_rc_low` | 0.011 | **50.3** | 8.3 |

The rows allow 0.3% and 50 ppm/us. At `ss_rc_low` the drift still misses by 0.3 ppm/us. vmid is within 1 mV there 1.0 us after enable, and the drift follows the filtered gate's rise of about 22 uV/us after the release, as before. With the first fix the figures at the crossings were 0.063% and 11.6 ppm/us at `ss_cold`, 0.0043% and 35.1 ppm/us at `ff_rc_high`, and 50.1 ppm/us at `ss_rc_low`. The `preset` testbench's drift stays below 1e-7 mV at tt, ss and ff. The `model` testbench at tt moved by 2 uV in vmid, 46 uV in the lock voltage, 0.04% in the oscillator's gain, 0.01 degrees in the phase margin and 0.006 ps (0.07%) in the jitter, against a run made just before the change.

## Filter attached during the start

The sequencer keeps `preset` high while the bias is off, so the loop filter's 60 pF hangs on vmid through its preset switches during the start. No testbench covers this, because the `vco_start` testbench has no filter and the `preset` and `loop` testbenches start from an operating point with the bias running. The bias-alone deck with the filter added gave the last column of the table above. At `ss_cold` vmid rises with vga to 0.45 V at 0.3 us, overshoots by 8 mV at 1.1 us and stays within 1 mV from 1.57 us, against 3.21 us before (from the deck's operating point, with vmid floating at 0.57 V). With the first fix, which left the filter at the supply, XMBN's limited gate drive took 0.6 us to pull the filter down, vmid undershot to 0.52 V and overshot by 14 mV, and it settled only at 2.41 us.
