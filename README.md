# dumpling-spread

dumpling-spread is a spread-spectrum clock generator for the half-rate transmitter of a 1.5 Gb/s SATA-class link, in SKY130 at 1.8 V. A fractional-N charge-pump PLL multiplies a 37.5 MHz reference by 20 to 750 MHz. A MASH 1-1-1 modulator, fed by a triangle profile, sweeps the divide ratio down to 19.9009 and back every 1200 reference cycles, so the clock is down-spread by about 5000 ppm at 31.25 kHz. A duty-cycle corrector and a CMOS buffer follow the loop, because the serialiser uses both clock edges. The logic starts the chip, finds the oscillator's band, closes the loop, watches lock and trims the duty cycle on its own. The PFD and charge pump are drawn as one cell, `pfdcp` (9913 um2), and the loop is simulated on its extracted netlist.

```
 ref ──► PFD ──up/dn──► CP ──► LF ──vctrl──► VCO ──► DCC ──► OUTBUF ──► clk_out
        en ▲           en ▲  preset ▲  b[4:0] │  │   t[5:0] │   cmp │
                                     settle ─►│  │          │       │
          fb ◄──────────── MMD 16..31 ◄───────┼──┘          │       │
                              ▲ p[3:0]        │             │       │
          ┌───────────────────┴───────────────┴─────────────┴───────┴──┐
          │ sscg_logic: sequencer, band search, lock detect, registers, │
          │ duty trim search, triangle profile and MASH 1-1-1           │
          └─────────────────────────────────────────────────────────────┘
 BIAS (beta multiplier with start-up) feeds CP, VCO and DCC, and drives the buffered vmid.
```

## Results

Every figure below comes from one whole sign-off run (`signoff run` on `signoff/pfdcp.toml` and `signoff/sscg.toml`) made by `.ci/run` in a fresh clone of commit cdcac10 with an empty HOME, on all eight cores of the machine (`taskset -c 0-7`), unless its row names another run. Commit d8f4908 changes only documents and the pending list against it; its two whole runs (see CPU time) printed the same figure for every row, and the rows compared with this table (bands, jitter, spread, offset, duty and the corrector's rows) match it. The PFD and charge pump are drawn as one cell, `pfdcp`, and every bench that holds them (`loop`, `preset`, `model`, `pump`) simulates Magic's extraction of its layout with wiring capacitance ("extracted" below). Every other block is its schematic with junction areas and estimated wire loads ("schematic"). The `model` and `logic` figures are the phase-domain model's, with parameters that the `model` bench measured at the same corner. Random jitter is an estimate from `.noise` and the impulse sensitivity, not a simulated jitter. The loop figures come from the two-run method described below. The corrector's six benches (`dcc`, `dcc_sweep`, `dcc_temperature`, `dcc_clock`, `dcc_code_change`, `dcc_ripple`) drive it through a copy of the oscillator's output stage and sense the duty at `clk_out`.

| Figure | tt | ss | ff | Limit | Bench and run |
|---|---|---|---|---|---|
| Lowest band at 0.45 V (MHz) | 483.4 | 408.8 | 591.3 | at most 600 | `vco`, schematic |
| Highest band at 1.25 V (MHz) | 1062.4 | 909.2 | 1240.4 | at least 900 | `vco`, schematic |
| Least band overlap (%) | 15.9 | 14.1 | 16.0 | at least 3 | `vco`, schematic |
| Local oscillator gain at 750 MHz (MHz/V) | 213 | 181 | 229 | 150 to 250 planned | `vco`, schematic |
| Largest local oscillator gain, any band (MHz/V) | 255 | 191 | 340 | at most 400 (own row, the pump bench's gain) | `vco`, schematic |
| Spur from 10 mV of supply ripple at 37.5 MHz, at the oscillator (dBc) | -41.5 | -43.9 | -40.6 | at most -35 (own row) | `vco`, schematic |
| Margin of a band found at the other temperature end (mV) | 233 | 198 | 267 | at least 0 (own row) | `vco`, schematic |
| Raw duty of the oscillator's output stage at lock (%) | 48.12 | 47.52 | 47.98 |  | `vco`, schematic |
| Oscillator error at band search start (%) | 0.0032 | 0.0020 | 0.0018 | at most 0.3 (own row) | `vco_start`, schematic |
| Oscillator drift after settle falls (ppm/us) | 2.6 | -12.4 | 4.8 | within 50 (own row) | `vco_start`, schematic |
| Divider count errors at 1.15 times the top band | 0 | 0 | 0 | 0 (own row) | `divider`, schematic |
| Latest p after fb that counts right (ns) | 4.39 | 4.50 | 3.79 | at least 3 (own row) | `divider`, schematic |
| Preset drift of vctrl (mV) | 1.0e-04 | 8.6e-05 | 1.4e-04 | at most 12 (own row) | `preset`, extracted pfdcp |
| Reference spur, worst of 6 samples (dBc) | -79.7 | -82.2 | -76.8 | at most -35 | `pump`, extracted pfdcp, in `sscg.toml` |
| Reference spur, worst of 6 samples (dBc) | -80.2 | -81.3 | -76.0 | at most -35 | `pump`, extracted pfdcp, in `pfdcp.toml` |
| Lock error, last 32 cycles (ps) | 62.1 | 84.2 | 53.5 | at most 100 | `loop`, settling run, extracted pfdcp |
| Static offset in integer lock, fb late positive (ps) | -36.0 | -55.1 | -14.1 | within 30 (own row) | `loop`, offset run, extracted pfdcp |
| Spread ramp error beside the static offset (ps) | -29.0 | -56.8 | -20.2 |  | `loop`, offset run with the triangle, extracted pfdcp |
| Reference cycles from loop closed to `locked` | 130 | 130 | 130 |  | `loop`, settling run with the whole logic |
| Deterministic jitter in lock, peak-to-peak (ps) | 4.60 | 6.16 | 4.56 | at most 25 | `loop`, check run, extracted pfdcp |
| Deterministic jitter at `clk_out`, both edges, tracking on (ps) | 4.60 | 6.16 | 4.56 | at most 25 (own row) | `loop`, check run, extracted pfdcp |
| Trend removed from it, peak-to-peak (ps) | 0.96 | 1.86 | 1.09 |  | `loop`, check run, extracted pfdcp |
| Analog power in lock (mW) | 3.93 | 3.53 | 4.42 | at most 18 at tt | `loop`, check run, extracted pfdcp |
| Model against transistors, phase step (%) | 9.0 | 9.2 | 10.2 | at most 20 | `loop`, settling run and model |
| Model against transistors, 0.5% divide step (%) | 3.1 | 1.8 | 4.7 | at most 20 | `loop`, settling run and model |
| Peak reduction at 100 kHz RBW (dB) | 13.66 | 13.67 | 13.73 | at least 12 (stretch 14) | `model`, model |
| Integrated random jitter, 10 kHz to 18.75 MHz (ps rms, estimate) | 8.12 | 8.20 | 8.59 | at most 15 (stretch 12) | `model`, model |
| Its corrector and output buffer share at `clk_out` (ps rms, estimate) | 0.37 | 0.58 | 0.28 |  | `model`, schematic |
| Jitter with spread on, 10 kHz to 18.75 MHz (ps rms, estimate) | 27.3 | 17.4 | 42.2 | at most 15 (own row) | `model`, model with the measured pump curve |
| Its modulator share through the loop (ps rms) | 26.1 | 15.4 | 41.3 |  | `model`, model with the measured pump curve |
| Pump gain within 50 ps of zero error (uA) | 53.3 | 41.7 | 67.1 |  | `model`, extracted pfdcp |
| Pump long-pulse current (uA) | 49.6 | 39.9 | 61.5 |  | `model`, extracted pfdcp |
| Spread depth, fitted triangle (ppm) | 4977.4 | 4990.2 | 4970.4 | 4950 to 5000 | `model`, model |
| Modulation rate (kHz) | 31.251 | 31.251 | 31.252 | 30 to 33 | `model`, model |
| Lock time from reset, band search included (us) | 17.68 | 17.68 | 17.68 | at most 30 | `model`, logic in Icarus around the model |
| V-to-I pole at lock (MHz) | 7.7 | 5.6 | 11.8 |  | `model`, schematic |
| Crossover (MHz) | 1.16 | 0.95 | 1.31 |  | `model`, model |
| Phase margin with the sampling delay and the V-to-I pole (degrees) | 51.3 | 50.6 | 53.3 | at least 45 planned | `model`, model |
| Closed-loop -3 dB bandwidth (MHz) | 2.27 | 1.85 | 2.54 | below 3.75 | `model`, model |
| Logic bench failures | 0 |  |  | 0 | `logic`, RTL in Icarus around the model |
| Logic bench cases | 25 |  |  | at least 6 | `logic`, RTL in Icarus around the model |
| Unknown outputs after reset | 0 |  |  | 0 | `logic`, RTL in Icarus |
| Logic route violations | 0 |  |  | 0 | `flow`, OpenROAD on sky130hd |
| Logic setup slack, slow and fast corners, 5% derate (ns) | 0.379 |  |  | at least 0 | `flow`, OpenROAD on sky130hd |
| Logic hold slack, slow and fast corners, 5% derate (ns) | 0.132 |  |  | at least 0 | `flow`, OpenROAD on sky130hd |
| Logic power at the typical corner (mW) | 1.71 |  |  | at most 2 | `flow`, 0.5 transitions a cycle on every net |
| Duty after trim at `clk_out`, 150 fF, 6 samples (%) | 50.37 to 51.05 | 50.10 to 50.91 | 48.38 to 50.67 | 48.5 to 51.5 | `dcc`, schematic |
| Duty after trim at `clk_out`, 50 fF (%) | 50.34 | 50.23 | 50.06 | 48.5 to 51.5 (own row) | `dcc`, schematic |
| Largest settled step between adjacent codes (%) | 0.69 | 1.49 | 0.85 | at most 0.5 (own row) | `dcc_sweep`, schematic |
| Smallest settled step between adjacent codes (%) | 0.14 | -1.04 | -0.05 | at least 0 (own row) | `dcc_sweep`, schematic |
| Duty at code 0 with a 58% input (%) | 47.06 | 47.10 | 46.76 | at most 49 (own row) | `dcc_sweep`, schematic |
| Duty at code 63 with a 42% input (%) | 52.36 | 52.83 | 51.04 | at least 51 (own row) | `dcc_sweep`, schematic |
| Lowest node of the corrector over the code sweep (V) | -0.34 | -0.27 | -0.40 | at least -0.1 (own row) | `dcc_sweep`, schematic |
| Duty after a swing between -40 and 125 C with tracking (%) | 50.74 | 66.41 | 50.32 | 48.5 to 51.5 (own row) | `dcc_temperature`, schematic |
| Missed output cycles at codes 0, 32 and 63, -40 / 125 C | 0 / 0 | 0 / 0 | 0 / 0 | 0 (own row) | `dcc_clock`, schematic |
| Largest edge displacement across a code change (ps) | 3.40 | 3.59 | 15.06 | at most 5 (own row) | `dcc_code_change`, schematic |
| Spur at `clk_out` from 10 mV of supply ripple at 37.5 MHz (dBc) | -41.5 | -39.8 | -44.7 | at most -35 (own row) | `dcc_ripple`, schematic |

### Thin rows

These rows are met by under 5% of their limit in this run, so they are findings rather than margins:

| Row | Figure against limit | Why it is thin |
|---|---|---|
| `band_high` at ss | 909.2 against at least 900 MHz (1.0%) | the ring's wire loads are estimates, and drawn wiring would lower the top band (design review R25); the vgnd decoupling raised to 3.1 pF took 7 MHz off it, and the `vco` bench's band count reads the ring before vgnd settles (`vco_band_count`) |
| `band_low` at ff | 591.3 against at most 600 MHz (1.5%) | the same estimated loads and band count, at the other end of the bank |
| `spread` at ss and ff | 4990.2 and 4970.4 in 4950 to 5000 ppm (10 and 20 ppm from an end) | the window is 50 ppm wide and the loop's peaking at the profile's harmonics moves the fitted depth between corners (design review R1) |
| `dcc_range_high` at ff | 51.04 against at least 51% (0.1%) | the rebuilt corrector's range at ff is about 10% of duty either side of code 32 and the chain around it lowers the duty by about 0.9% there; under mismatch the same shortfall fails the row `duty` in two samples at ff |
| `dcc_range_low` at tt, ss and ff | 47.06, 47.10 and 46.76 against at most 49% (3.9 to 4.6%) | the same range, at the low end |

The integrated jitter misses its 15 ps row at ss, 1.71 V and -40 C (21.89 ps from the `model` bench in the crossing run of commit a67dfc8, extracted pfdcp), and at ff, 1.89 V and -40 C with high resistors and capacitors (24.55 ps); it stands as unmet (`crossing_jitter_decoupling`).

The lock error at ss (84.2 ps against 100) is not thin. It fell from 98.3 ps after the pump's gates were cross-coupled and the oscillator's decoupling was raised, and which of the two moved it was not separated. Its margin is still set partly by the bench's 48-cycle span and the settling run's ideal fb edge (`loop_two_run_offset`).

The row `duty` misses at ff (48.38% in sample 5, with a 42% input ending its search at code 63), and at tt and ss it uses up to 1.05% of its 1.5% tolerance (51.05% at tt, sample 2). `duty_load` gives 50.34, 50.23 and 50.06%, and `duty_swing` 50.74% at tt and 50.32% at ff.

The `model` bench splits the random jitter by source. Each gate stage on the reference and fb edges is taken at its own switching point over its own slew.

| Source of random jitter (ps rms, estimate) | tt | ss | ff |
|---|---|---|---|
| oscillator | 7.88 | 7.85 | 8.43 |
| filter resistors | 1.31 | 1.57 | 1.06 |
| pump | 0.90 | 1.16 | 0.69 |
| bias into the oscillator | 0.87 | 0.87 | 0.93 |
| PFD flip-flops | 0.46 | 0.52 | 0.30 |
| divider's last cell | 0.31 | 0.44 | 0.24 |
| reference buffer | 0.28 | 0.45 | 0.23 |
| corrector and output buffer, at `clk_out` | 0.37 | 0.58 | 0.28 |

The corrector and output buffer lie outside the loop, so their line adds to the loop's figure at `clk_out` directly. Each stage of the clock path is taken at its switching point over its slew on each edge of `clk_out`, and the worse edge is counted.

With spread on, the same device sources give 8.16, 8.25 and 8.62 ps, and the modulator's quantisation through the loop adds 26.1, 15.4 and 41.3 ps, so the jitter with spread on misses its own 15 ps row at every corner (`rj_spread` in `signoff/pending`). The loop's lag behind the ideal triangle (32.3, 50.8 and 22.0 ps rms) is periodic at 31.25 kHz and is printed apart, not counted. A loop near 1 MHz of closed-loop bandwidth with a quieter oscillator was studied in the model and not built ("Jitter with spread on: loop study").

The lock time is the sequencer's own length at every corner (lock declared at reference cycle 663), with the oscillator's settling after `settle` falls taken at the bounds of the `vco_start` rows in both signs. In the loop deck the logic raises `locked` 130 reference cycles after it closes the loop, the least its four 32-cycle windows allow. The 14 dB peak-reduction stretch row is missed (13.67 dB at ss) and the 12 ps jitter stretch row is met at tt, ss and ff. Every open item stands in `signoff/pending`.

![pfdcp layout](doc/img/pfdcp_layout.png)

The PFD and charge pump layout, drawn by `layout/pfdcp.py` (picture made by the same script from `build/gds/pfdcp.gds`). DRC (KLayout and Magic), LVS (Magic and netgen) and extraction pass in the same run; see the layout page `doc/layout.md`.

![Tuning curves at tt](doc/img/tuning_tt.png)

![Lock transient at tt](doc/img/lock_tt.png)

![Phase noise by source at tt](doc/img/phase_noise_tt.png)

`tools/plot_tuning.py` draws the tuning curves from the `vco` bench's band table, `tools/plot_lock.py` the lock transient from the `loop` bench's settling record, and `tools/plot_noise.py` the phase noise by source from the committed corner parameters in `model/corners/`. The three plots and the corner parameters were made from an earlier run, of commit 58c7296, before the pump was drawn (design review R23), and not from the run of the table above.

Only `SIGNOFF PASS` from the `signoff` command is a sign-off. In that run `signoff/pfdcp.toml` ended SIGNOFF PASS, and `signoff/sscg.toml` ended SIGNOFF FAIL: 37 of its 45 spec items passed, and of the eight that failed, seven (`static_offset`, `rj_spread`, `dcc_step`, `dcc_monotonic`, `dcc_node_low`, `duty_swing`, `dcc_code_change`) were on the pending list, while `duty` failed at ff in one mismatch sample (48.38%) and was not. It has been added to the pending list since; the whole run was not repeated. All four faults were caught.

## CPU time of the sign-off run

Two whole `.ci/run` of commit d8f4908 ran at the same time, each in its own fresh clone with an empty HOME (`HOME=... /usr/bin/time -v taskset -c CORES .ci/run`), so each shared the machine with the other:

| Cores | Wall time (minutes) | CPU minutes (user and system) | Verdict |
|---|---|---|---|
| two (`taskset -c 0,1`) | 149.6 | 286.8 | pfdcp SIGNOFF PASS, sscg SIGNOFF OPEN, exit 0 |
| six (`taskset -c 2-7`) | 66.0 | 302.4 | the same |

Both are far over the 150 CPU minutes and the 100 minutes of two-core wall time allowed, and the two-core run also outlasts the 120 minutes that CI may take, so `cpu_budget` stays in `signoff/pending`. The loop at ff took 25.3 CPU minutes in the six-core run, over the 25 allowed a corner, and 24.5 in the two-core run, 2% under it; the `dcc` bench's seven runs at ff came next (23.0 and 17.8). The four faults took 1061 s of wall time on two cores and 913 s on six. The earlier run of commit cdcac10 on eight cores alone took 46.1 minutes and 268.8 CPU minutes, with the loop at ff at 22.3.

CPU minutes of each bench in the two-core run, as each bench printed them. The `pump` deck prints no CPU time. The same benches vary from run to run on this machine by up to a quarter. The dcc row counts the 150 fF samples and the 50 fF run of each corner together, and `dcc_clock` both temperature ends.

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| `loop` | 20.5 | 20.3 | 24.5 | 65.4 |
| `dcc` | 16.5 | 16.1 | 17.8 | 50.3 |
| `dcc_temperature` | 8.7 | 11.0 | 7.2 | 26.9 |
| `model` | 7.7 | 6.8 | 10.1 | 24.5 |
| `dcc_sweep` | 5.6 | 6.4 | 6.9 | 18.8 |
| `dcc_code_change` | 5.2 | 4.4 | 6.0 | 15.6 |
| `dcc_ripple` | 4.7 | 4.6 | 5.7 | 14.9 |
| `dcc_clock` | 3.4 | 3.5 | 3.9 | 10.7 |
| `vco_start` | 2.9 | 2.3 | 4.0 | 9.2 |
| `vco` | 2.7 | 2.3 | 3.6 | 8.5 |
| `flow` | 4.5 |  |  | 4.5 |
| `divider` | 0.6 | 0.6 | 0.7 | 1.9 |
| `preset` | 0.5 | 0.5 | 0.5 | 1.5 |
| `logic` | 0.6 |  |  | 0.6 |
| `pump` in `sscg.toml` and in `pfdcp.toml`, 18 runs each | | | | not printed |
| all benches that print their time | | | | 253.3 |

## Getting started

You need the machine's design tools on `PATH` (ngspice 45 with its XSPICE code models and the Icarus bridge `ivlng`, Icarus Verilog, Verilator, Yosys, OpenROAD, Magic and netgen), the SKY130 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with pip, and the `signoff` command, which judges every figure against the specification and is the project's only sign-off: only SIGNOFF PASS is signed off.

Run the closed loop at the typical corner and print its figures:

    make loop

Install the Python packages, build everything and pass the tests (pytest, then `signoff run` whole on each configuration in `signoff/`, then the pending list):

    .ci/run

Other targets run outside CI: `make layout` (the pfdcp GDS and its picture; `make setup` runs it too), `make flow` (the logic through OpenROAD), `make dcc` (the corrector's six benches alone at every corner, with the trim search's samples), `make lint` (Verilator and Yosys on the logic), `make loop-whole` (the whole transistor loop at tt, or at the corner given as `LOOP_CORNER`, about two CPU hours) and `make crossings` (each block's shortest bench at the crossing corners, recorded in `doc/crossings.md`).

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, with estimated wire loads in `spice/wires/` for the blocks not drawn; `pfdcp.sp` is the drawn cell, `mmd.sp` and `sscg.sp` are the levels above the cells |
| `layout/` | the gdstk script that draws `pfdcp` (`pfdcp.py`, with its PFD and pump halves and drawing primitives) |
| `flow/` | the logic's OpenROAD flow: script, configuration, constraints and report reading |
| `rtl/` | the logic, `sscg_logic`: sequencer, band search, lock detection, duty trim, registers, triangle profile and MASH 1-1-1 |
| `model/` | the phase-domain model (loop plant, linear loop and noise, spread spectrum, agreement with the transistors), the Python MASH, and the corner parameters in `model/corners/` |
| `benches/` | the command benches run by `signoff`, the block measurements, the measurement library, the logic's cocotb bench in `benches/logic/`, the d_cosim wrappers and the behavioural stand-ins |
| `tools/` | kit tables, the copy of the kit's buffer cells, the plot scripts and the crossing corners |
| `tables/` | generated kit tables at tt, ss and ff, cited by the device comments |
| `signoff/` | the sign-off configurations (`sscg.toml` for the IP, `pfdcp.toml` for the drawn cell), the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the layout, pump, duty, flow and extracted-loop pages, the crossings, the whole transistor run, the notes on design failures, and in `doc/attempts/` the recorded attempts on the corrector's ramps with their netlists and on its current-starved stage, the pump's switch gates, the oscillator at the crossings, the loop's jitter with spread on, the flow's run time and the simulator's options |
| `tests/` | pytest cases in `tests/cases/` and the planted faults in `tests/faults/` |

## Closed-loop simulation method

The closed loop is simulated in ngspice with every analog block as transistors and the logic's RTL in Icarus through ngspice's d_cosim bridge. The whole transistor deck runs at its largest time step almost everywhere, about 4 CPU minutes for 100 ns, so the 6 us that the rows need would take hours a corner. The `loop` bench therefore uses the two-run method at tt, ss and ff:

| Run | Blocks on transistors | Span | Figures |
|---|---|---|---|
| block measurements | bias, oscillator, divider cell, corrector load, extracted pfdcp, filter | the `model` bench's runs without its noise and drift runs | lock band, lock voltage and local gain, the V-to-I's pole, pump currents, filter elements |
| lock | every block, loop open, filter at the lock voltage | 80 ns, and a second 80 ns where the start voltage is over 8 mV away | the oscillator's frequency and the end state of every node |
| settling | bias, extracted pfdcp, filter and the kit buffers; oscillator and divider as one behavioural phase accumulator with the V-to-I's pole; the whole `sscg_logic` in d_cosim, started through its registers in the closed-loop state on the found band | 168 reference cycles: 1 ns start error, settling, a 1 ns reference step, the 0.5% divide step through the profile register's held count | `lock_error_ps`, `locked_cycle`, and `phase_step_error_pct` and `divide_step_error_pct` against the model driven by the logged modulus sequence |
| offset | as the settling run, with fb through two kit inverters so that the PFD sees an edge like the divider's, and the modulator without the logic | 160 reference cycles: integer lock from near its settled error, then the triangle from near its settled ramp | `static_offset_ps` over cycles 64 to 96, `spread_ramp_error_ps` over cycles 112 to 160, each with the bound on its start's tail |
| check | every block, started from the lock run's end state | 10 reference cycles | `check_count_errors`, `check_correction_sign` over cycles 0 to 2, `dj_pp_ps` over cycles 5 to 9 with only a straight line removed, `power_mw` |

Whole transistor runs of 200 cycles from the chip's own start, on the drawn cell with cross-coupled pump gates (commit 77181f2, outside CI), settled at -26.3 ps at tt and -35.1 ps at ss (fitted tails), against static offsets of -35.7 and -55.0 ps from the offset run, so the offset run holds within 20 ps of them, at ss only just. On the cell before, with the weak pull-up, ss was 23 to 27 ps apart. The lock rows are still judged on the settling run, so `loop_two_run_offset` stays in `signoff/pending`. The settling run's ideal fb edge settles about 57 ps later than a divider-like edge, and its 1 ns start leaves a tail of the opposite sign to the whole run's, so its error before the phase step is no measure of the static offset. The runs, their method and an earlier schematic run are on the page "Whole transistor loop".
