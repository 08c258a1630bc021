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

XMBMOFF now holds vmid at the supply while the bias is off. With vga also at the supply, the Miller capacitor starts with no charge, against a running 0.13 to 0.30 V over the corners. At enable XMBN pulls vmid and vga down together until the output stage balances near its running gate level, which leaves vmid about 0.3 V low at `ss_cold`, and the amplifier moves it the rest of the way once vmref is up. vmid then follows the divider, which itself needs about 1.4 us to come within 1 mV. No current flows while the bias is off, because XMBP has its gate and drain at the supply and XMBN's gate is at ground. While the bias runs, the device is off and only adds its junction and leakage to vmid.

The same bias-alone deck gave these times from enable until vmid stays within 1 mV of its final level.

| Corner | Before | With the hold | vmref, with the hold |
|---|---|---|---|
| `tt` | 1.75 us | 1.26 us | 1.17 us |
| `ss` | 2.04 us | 1.65 us | 1.52 us |
| `ff` | 1.28 us | 0.96 us | 0.89 us |
| `ss_cold` | 2.30 us | 1.50 us | 1.38 us |
| `ff_hot` | 1.18 us | 1.03 us | 0.96 us |
| `ff_rc_high` | 2.21 us | 1.62 us | 1.50 us |
| `ss_rc_low` | 1.16 us | 0.98 us | 0.91 us |

In copies of the `vco_start` testbench's bias start deck, extended to 3 us with vmid recorded, vmid averaged over 50 ns came within 1 mV of its final level 1.5 us after enable at `ss_cold` and 1.65 us at `ff_rc_high`, and moved by 0.015 and 0.031 mV/us after 2.55 us. The ring's coupling puts 2.9 and 4.8 mV peak to peak on vmid there.

## Results

The `vco_start` testbench ran at the crossings and at tt, ss and ff, on the schematic netlist of commit ec2bd56.

| Corner | Error at release (%) | Drift (ppm/us) | CPU minutes |
|---|---|---|---|
| `tt` | 0.0014 | 0.54 | 5.4 |
| `ss` | 0.0020 | -12.6 | 4.7 |
| `ff` | 0.0031 | -0.23 | 8.1 |
| `ss_cold` | 0.063 | 11.6 | 4.6 |
| `ff_hot` | 0.0031 | -6.2 | 6.1 |
| `ff_rc_high` | 0.0043 | 35.1 | 5.8 |
| `ss_rc_low` | 0.011 | **50.1** | 5.1 |

The rows allow 0.3% and 50 ppm/us. At `ss_rc_low` the drift still misses by 0.1 ppm/us. In the extended bias start deck there, vmid is within 1 mV 1.0 us after enable and moves by less than 0.001 mV/us after 2.55 us, so this drift is not vmid's. It follows the filtered gate's rise after the release, as before. At `ff_rc_high` the 35.1 ppm/us meets its row. On the 6% per 0.8 V seen above, vmid's 0.031 mV/us there would account for only about 2 ppm/us of it. The `preset` testbench's drift is below 1e-7 mV at tt, ss and ff, as before, and the `model` testbench at tt moved by at most 11 uV in the lock voltage and 0.0005 ps in the jitter.

## Filter attached during the start

The sequencer keeps `preset` high while the bias is off, so the loop filter's 60 pF hangs on vmid through its preset switches during the start. No testbench covers this, because the `vco_start` testbench has no filter and the `preset` and `loop` testbenches start from an operating point with the bias running. In the bias-alone deck with the filter added, the hold brings the filter to within 50 mV of the supply in 2 us at `ss_cold` while the bias is off. After enable vmid then falls to 0.52 V, overshoots by 14 mV at 1.4 us and stays within 1 mV from 2.41 us, against 3.21 us without the hold (from the deck's operating point, with vmid floating at 0.57 V). It is 0.9 mV low and rising by 0.9 mV/us at 2.46 us. The other corners and crossings settle within 1.68 us with the filter. The remaining time at `ss_cold` is the buffer's recovery into the filter's load after it slews the last 0.3 V, which the hold does not change.
