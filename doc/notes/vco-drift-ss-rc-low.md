# Oscillator drift after release at ss_rc_low

At the `ss_rc_low` crossing (ss devices, 125 C, 1.71 V, low passives) the `vco_start` testbench found the oscillator drifting by 50.3 ppm/us over the first microsecond after `settle` fell, against the row's 50 ppm/us. vmid was within 1 mV of its level from 1.0 us after bias enable, so the parked plates were not the cause. The filtered sink gate (gf) rose by about 22 uV/us after the release. This is the charge that the ripple on vgnd pumps into the fixed sink's gate through its nonlinear capacitance (see the note on the filtered sink gate), and the low capacitor corner leaves the least filter capacitance to integrate it.

The decoupling from vgnd to vdd (XCD1) is now 3.1 pF instead of 2.1 pF. It holds vgnd closer to vdd through each edge of the ring, so less charge is pumped, and the gate stays flatter after the release. With 6.3 pF the gate did not move at all and the drift was -1.0 ppm/us, but the `vco` testbench then misread every band (see the attempts at the crossings). A fourth 6 pF filter capacitor was also tried. It took the drift at `ss_rc_low` to 39.2 ppm/us, but the slower gate raised the drift at `ss_cold` from 11.7 to 46.1 ppm/us, so it was not kept.

The larger decoupling also runs the ring about 0.1 to 0.26% faster at a given code, because its virtual ground is stiffer.

| Corner | Drift before (ppm/us) | Drift after (ppm/us) | Start error after (%) | CPU minutes after |
|---|---|---|---|---|
| `tt` | -1.1 | 2.6 | 0.0032 | 4.8 |
| `ss` | -9.2 | -12.4 | 0.0020 | 4.0 |
| `ff` | 1.5 | 4.8 | 0.0018 | 7.8 |
| `ss_cold` | 4.1 | -13.2 | 0.063 | 5.2 |
| `ff_hot` | -7.3 | -12.6 | 0.0033 | 6.0 |
| `ff_rc_high` | 32.7 | 29.1 | 0.0048 | 6.1 |
| `ss_rc_low` | 50.3 | 22.6 | 0.010 | 5.2 |

The figures before are those of the README (commit fed24ad) and the crossings page (commit 57c118e). The figures after are from `signoff sim signoff/sscg.toml vco_start --corner tt,ss,ff` and `tools/crossings.py`, working tree on top of f0144ee. The drift moves by several ppm/us from run to run of one netlist. The scratch run of attempt 0 at `ss_cold` gave 11.7 ppm/us, against 4.1 in the earlier crossing run.
