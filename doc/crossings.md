# Crossing corners

The sign-off corners pair slow devices with the hot end of the temperature range, the low supply and high passives, and fast devices with the cold end, the high supply and low passives. The specification's ranges (1.8 V plus or minus 5%, -40 to 125 C, and each model corner of devices and passives) also allow the four crossings below, where a block can stop working although it passes at tt, ss and ff. Each block's shortest testbench is run once at each crossing, outside CI.

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `ss_cold` | ss | 1.71 V | -40 C | high |
| `ff_hot` | ff | 1.71 V | 125 C | low |
| `ff_rc_high` | ff | 1.89 V | -40 C | high |
| `ss_rc_low` | ss | 1.71 V | 125 C | low |

## Running the crossings

`make crossings` runs `tools/crossings.py`, which runs each testbench at each crossing with

    signoff sim tools/crossings.toml BENCH --corner CROSSING --out build/crossings/BENCH-CROSSING

and keeps at most two ngspice runs going. `tools/crossings.toml` includes the project's sign-off configuration and adds the four corners, so every row is judged at a crossing as at a sign-off corner. It lies outside `signoff/`, so `signoff run`, and with it CI, never reads it. The tool writes `build/crossings/table.md` and `results.json`, with the commit that each run started from, and exits non-zero when a run fails or a row is missed. You can run part of the set with `--bench` and `--corner`, and the records of earlier invocations are kept for the benches and crossings not run again.

| Block | Testbench | What it shows |
|---|---|---|
| bias, PFD, pump, filter | `preset` | drift of vctrl from vmid over a 64-cycle window in preset, with fb 7% fast |
| divider chain | `divider` | counts at every modulus and a modulator sequence, with p at both ends of its window |
| oscillator | `vco_start`, `vco` | start-up error and drift after settle falls; bands, overlap, local gain, supply ripple and temperature margin |
| loop | `model` | block measurements at the crossing and the phase-domain model (spread depth, crossover, margin) |

## Results

Every figure below is from the schematic with estimated wire loads, from one `signoff sim tools/crossings.toml BENCH --corner CROSSING` run at each crossing through `tools/crossings.py`.

### Bias, PFD, pump and filter

The `preset` testbench ran at commit a67dfc8, with the cross-coupled pump gates, the 60 pF filter and the bias generator's present start.

| Figure | Limit | `ss_cold` | `ff_hot` | `ff_rc_high` | `ss_rc_low` |
|---|---|---|---|---|---|
| vctrl drift from vmid in preset (mV) | at most 12 | 2.5e-5 | 1.4e-4 | 1.2e-4 | 9.9e-5 |
| CPU minutes | | 1.18 | 1.18 | 0.92 | 0.90 |

With the PFD and pump disabled, vctrl stays on vmid within the simulator's tolerance at every crossing, as at tt, ss and ff.

### Divider chain

The `divider` testbench ran at commit e2c11c1. It counts at 1400 MHz for ss devices and 1750 MHz for ff devices, which is more than 1.15 times the highest band that the `vco` testbench finds at any crossing (see below).

| Figure | Limit | `ss_cold` | `ff_hot` | `ff_rc_high` | `ss_rc_low` |
|---|---|---|---|---|---|
| wrong periods (row `divider_counts`) | 0 | 0 | 0 | 0 | 0 |
| latest p arrival after fb that counted right (row `divider_p_window`, ns) | at least 3 | 4.48 | 3.70 | 3.79 | 4.50 |
| first read of p after fb (ns) | | 4.74 | 3.94 | 4.03 | 4.75 |
| last read of p before fb (ns) | | -6.03 | -4.77 | -4.74 | -6.03 |
| earliest p arrival after fb that counted right (ns) | | 0.17 | 0.14 | 0.13 | 0.17 |
| supply power at the count frequency (mW) | | 0.17 | 0.24 | 0.26 | 0.18 |
| CPU minutes | | 2.32 | 2.44 | 2.51 | 2.26 |

The chain holds no kit resistor or capacitor, so the passive crossings give the ss and ff results. The first run at `ss_cold` and `ff_hot` was refused by the testbench, not by the chain: an fb edge fell after the last input clock edge of the run, and the count did not accept it. The testbench now drops such an edge, and the runs above are the repeated ones. The narrowest window is at `ff_hot`, where the first cell reads p0 3.94 ns after fb at 1.75 GHz, so the 3 ns that the logic may take still leaves 0.7 ns.

### Loop model

The `model` testbench measured the blocks at each crossing and ran the phase-domain model on them, at commit a67dfc8: the extracted pfdcp cell with its cross-coupled gates, the oscillator with 3.1 pF from vgnd to vdd, the pump's measured charge against phase error and the jitter with spread on.

| Figure | Limit | `ss_cold` | `ff_hot` | `ff_rc_high` | `ss_rc_low` |
|---|---|---|---|---|---|
| integrated random jitter (row `rms_jitter`, ps) | at most 15 (stretch 12) | 21.89 | 7.86 | 24.55 | 8.92 |
| oscillator share (ps) | | 21.74 | 7.60 | 24.48 | 8.65 |
| jitter with spread on (row `rj_spread`, ps) | at most 15 | 24.38 | 25.44 | 37.27 | 20.88 |
| its modulator share (ps) | | 10.69 | 24.18 | 28.03 | 18.86 |
| spread depth (row `spread`, ppm) | 4950 to 5000 | 4990 | 4978 | 4978 | 4983 |
| peak reduction (row `peak_reduction`, dB) | at least 12 | 13.62 | 13.65 | 13.69 | 13.63 |
| lock band and control voltage (V) | | 2, 0.638 | 19, 0.792 | 6, 0.883 | 18, 0.799 |
| V-to-I pole at lock (MHz) | | 2.7 | 8.2 | 8.6 | 7.7 |
| crossover (MHz) | | 0.87 | 0.98 | 1.32 | 0.80 |
| phase margin (degrees) | at least 45 planned | 43.8 | 54.2 | 46.8 | 54.7 |
| closed-loop bandwidth (MHz) | below 3.75 | 1.68 | 1.83 | 2.60 | 1.41 |
| local oscillator gain at lock (MHz/V) | | 195 | 198 | 261 | 158 |
| pump gain near zero and long-pulse current (uA) | | 44.6, 41.8 | 55.2, 51.8 | 48.9, 46.3 | 57.2, 53.1 |
| lock time (row `lock_time`, us) | at most 30 | 17.68 | 17.68 | 17.68 | 17.68 |
| CPU minutes | | 4.8 | 4.1 | 5.1 | 4.8 |

The integer-mode jitter misses its row at `ss_cold` and `ff_rc_high`, where the oscillator's share doubled against the runs of commit 57c118e (13.76 and 11.43 ps). The same testbench on commit a67dfc8 with only the vgnd decoupling put back to 2.1 pF gave 13.97 ps at `ss_cold` (band 3 at 0.726 V, pole 4.6 MHz) and 11.55 ps at `ff_rc_high`, so the larger decoupling causes it. At `ss_cold` the lock moved to band 2 at 0.638 V, where the V-to-I's pole is at 2.7 MHz and the margin falls to 43.8 degrees. At `ff_rc_high` the band and lock voltage did not move, but the measured impulse sensitivity of n1 rose from 5.8 to 9.7 ps/fC. The band counts and the impulse-sensitivity runs both start the ring from a kick, and vgnd settles over its decoupling (see the oscillator's open cases below), so part of this may be the testbench rather than the ring. Both cases are in `signoff/pending` (`crossing_jitter_decoupling`). The jitter with spread on misses its row everywhere, as at tt, ss and ff.

An earlier run of this testbench at commit 57c118e, before the pump was redrawn and the decoupling raised, met every row at the four crossings (13.95, 8.48, 11.57 and 8.20 ps of integrated jitter).

### Oscillator

Both testbenches ran through `tools/crossings.py` on the working tree on top of f0144ee, with the vgnd decoupling at 3.1 pF (XCD1, 39 by 39 um) and the `vco` testbench reading the ripple spur against a run without the ripple (see the notes on the ripple spur read from the ring's own start and on the drift at `ss_rc_low`). The figures in brackets are the earlier ones, from commits 448b97b and 6809238 for `vco` and 57c118e for `vco_start`, with 2.1 pF and the spur read from the ripple run alone.

| Figure | Limit | `ss_cold` | `ff_hot` | `ff_rc_high` | `ss_rc_low` |
|---|---|---|---|---|---|
| lowest band at 0.45 V (row `band_low`, MHz) | at most 600 | 381 (382) | 591 (588) | 395 (389) | 592 (593) |
| highest band at 1.25 V (row `band_high`, MHz) | at least 900 | 918 (934) | 1128 (1136) | 1035 (1014) | 1069 (1080) |
| least band overlap (row `band_overlap`, %) | at least 3 | 16.6 (18.3) | 12.2 (13.0) | 17.1 (19.3) | 8.4 (8.5) |
| local gain at lock (MHz/V) | | 231 (241) | 186 (194) | 232 (246) | 155 (161) |
| largest local gain (row `vco_gain_max`, MHz/V) | at most 400 | 369 | 235 | 271 | 194 |
| spur from 10 mV supply ripple at 37.5 MHz (row `vco_ripple_spur`, dBc) | at most -35 | -35.6 (-31.7) | -42.6 (-42.9) | -41.0 (-34.8) | **-31.5** (-32.8) |
| supply sensitivity (MHz/V) | | 816 (676) | 218 (163) | 535 (435) | 302 (272) |
| margin to the control range across temperature (row `vco_temperature_margin`, mV) | at least 0 | 199 (210) | 217 (223) | 122 (198) | 280 (258) |
| oscillator power at lock (mW) | | 1.05 | 1.36 | 1.25 | 1.43 |
| CPU minutes | | 3.9 (2.8) | 2.7 (2.8) | 3.5 (3.8) | 2.6 (2.5) |

| Figure | Limit | `ss_cold` | `ff_hot` | `ff_rc_high` | `ss_rc_low` |
|---|---|---|---|---|---|
| error at release against the settled frequency (row `vco_start`, %) | at most 0.3 | 0.063 (0.064) | 0.003 (0.003) | 0.005 (0.004) | 0.010 (0.011) |
| drift over the first microsecond after release (row `vco_drift`, ppm/us) | -50 to 50 | -13.2 (4.1) | -12.6 (-7.3) | 29.1 (32.7) | 22.6 (50.3) |
| filtered gate at release against its settled level (%) | | 0.024 (0.016) | 0.004 (0.002) | 0.001 (0.005) | 0.007 (0.019) |
| settled frequency at the lock code (MHz) | | 649.1 (647.5) | 884.9 (884.0) | 659.9 (658.2) | 876.9 (876.1) |
| CPU minutes | | 5.2 (5.3) | 6.0 (7.9) | 6.1 (6.0) | 5.2 (8.3) |

The bands cover 600 to 900 MHz at every crossing, and 1.15 times the highest band (at most 1230 MHz for ss devices and 1297 MHz for ff devices) stays below the divider testbench's 1400 and 1750 MHz. The drift after release now holds at every crossing with at least 40% to spare. The larger decoupling holds vgnd closer to vdd through each edge, so less charge is pumped into the filtered gate, and at `ss_rc_low` the gate no longer rises by 22 uV/us after the release.

The spur read from the ripple run alone held the ring's own settling from its start, which at `ss_cold` read -35.6 dBc with no ripple at all. Against a run without the ripple, the spur meets -35 dBc with 0.6 dB to spare at `ss_cold` and misses it by 3.5 dB at `ss_rc_low`, where the earlier reading had understated it. At `ss_rc_low` the paired edges of the two runs differ by a clean tone of about 13 ps peak.

Note that the `vco` testbench counts each band point over four periods from 1.5 ns after it kicks vgnd to 0.4 V, while vgnd settles with the decoupling over the ring's conductance. At `ss_cold`'s lock band those periods read 3% under the settled frequency with 2.1 pF and 4% under it with 3.1 pF. The largest local gain at `ss_cold` rose from 267 to 369 MHz/V and the highest band fell from 934 to 918 MHz mostly for that reason, so larger decoupling, which would mend the spur (-39.8 dBc at `ss_cold` with 6.3 pF), cannot be judged by the testbench as it stands. The attempts are recorded on their own page.

## Open cases

Every block ran at every crossing. The divider chain and the preset path work at all four, the oscillator meets every row but one, and the loop model misses the integer-mode jitter row at `ss_cold` and `ff_rc_high`. The cases below fail only at a crossing and stand in the pending list as `crossing_ripple_spur` and `crossing_jitter_decoupling`.

| Case | Crossing | Figure | Limit |
|---|---|---|---|
| supply-ripple spur (oscillator) | `ss_rc_low` | -31.5 dBc | at most -35 dBc |
| integer-mode jitter (loop model) | `ss_cold` | 21.89 ps | at most 15 ps |
| integer-mode jitter (loop model) | `ff_rc_high` | 24.55 ps | at most 15 ps |
