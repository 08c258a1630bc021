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

Every figure below comes from one whole `signoff run signoff/sscg.toml` made by `.ci/run` in a fresh clone of commit 58c7296 with an empty HOME (about 30 minutes on 8 cores), on the schematic with junction areas and estimated wire loads; no block is drawn yet. The `model` and `logic` figures are the phase-domain model's, with parameters that the `model` bench measured on the transistors at the same corner. Random jitter is an estimate from `.noise` and the impulse sensitivity, not a simulated jitter. The loop figures come from the two-run method described below, and each names its run.

| Figure | tt | ss | ff | Limit | Bench and run |
|---|---|---|---|---|---|
| Lowest band at 0.45 V (MHz) | 479.6 | 405.8 | 585.4 | at most 600 | `vco`, transistors |
| Highest band at 1.25 V (MHz) | 1065.4 | 916.6 | 1236.6 | at least 900 | `vco`, transistors |
| Least band overlap (%) | 17.2 | 15.6 | 16.8 | at least 3 | `vco`, transistors |
| Local oscillator gain at 750 MHz (MHz/V) | 225 | 195 | 242 | 150 to 250 planned | `vco`, transistors |
| Spur from 10 mV of supply ripple at 37.5 MHz (dBc) | -37.4 | -37.7 | -41.2 | at most -35 (own row) | `vco`, transistors |
| Margin of a band found at the other temperature end (mV) | 283 | 210 | 279 | at least 0 (own row) | `vco`, transistors |
| Oscillator error at band search start (%) | 0.0016 | 0.0020 | 0.0027 | at most 0.3 (own row) | `vco_start`, transistors |
| Oscillator drift after settle falls (ppm/us) | -1.1 | -9.2 | 1.5 | within 50 (own row) | `vco_start`, transistors |
| Divider count errors at 1.15 times the top band | 0 | 0 | 0 | 0 (own row) | `divider`, transistors |
| Latest p after fb that counts right (ns) | 4.39 | 4.50 | 3.79 | at least 3 (own row) | `divider`, transistors |
| Preset drift of vctrl (mV) | 5.1e-08 | 3.5e-08 | 8.6e-08 | at most 12 (own row) | `preset`, transistors |
| Lock error, last 32 cycles (ps) | 45.2 | 69.2 | 25.2 | at most 100 | `loop`, settling run |
| Reference cycles from loop closed to `locked` | 130 | 130 | 130 |  | `loop`, settling run with the whole logic |
| Deterministic jitter in lock, peak-to-peak (ps) | 1.91 | 2.78 | 2.34 | at most 25 | `loop`, check run on transistors |
| Trend removed from it, peak-to-peak (ps) | 0.02 | 0.31 | 0.48 |  | `loop`, check run on transistors |
| Analog power in lock (mW) | 3.67 | 3.30 | 4.13 | at most 18 at tt | `loop`, check run on transistors |
| Model against transistors, phase step (%) | 8.3 | 8.3 | 9.4 | at most 20 | `loop`, settling run and model |
| Model against transistors, 0.5% divide step (%) | 7.5 | 2.8 | 3.3 | at most 20 | `loop`, settling run and model |
| Peak reduction at 100 kHz RBW (dB) | 13.68 | 13.66 | 13.76 | at least 12 (stretch 14) | `model`, model |
| Integrated random jitter, 10 kHz to 18.75 MHz (ps rms, estimate) | 8.88 | 8.96 | 9.36 | at most 15 (stretch 12) | `model`, model |
| Spread depth, fitted triangle (ppm) | 4977.1 | 4989.9 | 4970.1 | 4950 to 5000 | `model`, model |
| Modulation rate (kHz) | 31.251 | 31.251 | 31.252 | 30 to 33 | `model`, model |
| Lock time from reset, band search included (us) | 17.68 | 17.68 | 17.68 | at most 30 | `model`, logic in Icarus around the model |
| V-to-I pole at lock (MHz) | 7.9 | 4.2 | 12.0 |  | `model`, transistors |
| Crossover (MHz) | 1.16 | 0.94 | 1.32 |  | `model`, model |
| Phase margin with the sampling delay and the V-to-I pole (degrees) | 51.4 | 47.5 | 53.3 | at least 45 planned | `model`, model |
| Closed-loop -3 dB bandwidth (MHz) | 2.28 | 1.84 | 2.55 | below 3.75 | `model`, model |
| Pump source current at lock (uA) | 49.5 | 40.0 | 61.3 |  | `model`, transistors |
| Logic bench failures | 0 | | | 0 | `logic`, RTL in Icarus around the model |
| Logic bench cases | 19 | | | at least 6 | `logic`, RTL in Icarus around the model |
| Unknown outputs after reset | 0 | | | 0 | `logic`, RTL in Icarus |

The `model` bench splits the random jitter by source. Each gate stage on the reference and fb edges is taken at its own switching point over its own slew.

| Source of random jitter (ps rms, estimate) | tt | ss | ff |
|---|---|---|---|
| oscillator | 8.67 | 8.64 | 9.20 |
| filter resistors | 1.31 | 1.60 | 1.06 |
| bias into the oscillator | 1.02 | 1.20 | 1.08 |
| pump | 0.76 | 0.99 | 0.58 |
| PFD flip-flops | 0.48 | 0.51 | 0.35 |
| divider's last cell | 0.31 | 0.44 | 0.24 |
| reference buffer | 0.24 | 0.41 | 0.22 |

The lock time is the sequencer's own length at every corner (lock declared at reference cycle 663), because the loop settles within the first lock-detection windows. In the loop deck the logic raises `locked` 130 reference cycles after it closes the loop, the least its four 32-cycle windows allow. The 14 dB peak-reduction stretch row is missed (13.66 dB at ss) and the 12 ps jitter stretch row is met (9.36 ps at ff). The reference spur, the duty cycle after trim and the logic's flow are not built yet and stand in `signoff/pending` with every other open item.

![pfdcp layout](doc/img/pfdcp_layout.png)

The PFD and charge pump layout, drawn by `layout/pfdcp.py` (picture made by the same script from `build/gds/pfdcp.gds`). DRC (KLayout and Magic), LVS (Magic and netgen) and extraction pass in the same run; see the layout page `doc/layout.md`.

![Tuning curves at tt](doc/img/tuning_tt.png)

![Lock transient at tt](doc/img/lock_tt.png)

![Phase noise by source at tt](doc/img/phase_noise_tt.png)

`tools/plot_tuning.py` draws the tuning curves from the `vco` bench's band table, `tools/plot_lock.py` the lock transient from the `loop` bench's settling record, and `tools/plot_noise.py` the phase noise by source from the committed corner parameters in `model/corners/`, all from the same run.

Only `SIGNOFF PASS` from the `signoff` command is a sign-off. That run ended SIGNOFF OPEN, with every failed item on the pending list.

## CPU time of the sign-off run

CPU minutes of each bench in the same run, as each bench printed them. signoff ran up to eight benches at once on an eight-core machine, which was also running other simulations at the time.

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| `loop` | 17.0 | 18.6 | 20.9 | 56.4 |
| `model` | 6.9 | 6.8 | 7.8 | 21.5 |
| `vco_start` | 6.6 | 5.1 | 8.1 | 19.8 |
| `vco` | 5.1 | 4.3 | 6.5 | 15.9 |
| `divider` | 2.1 | 2.1 | 2.1 | 6.3 |
| `preset` | 1.0 | 1.0 | 0.9 | 2.9 |
| `logic` | 0.9 |  |  | 0.9 |
| all benches | | | | 123.6 |
| fault `vco_bypass_on` (model bench at three corners) | 5.3 | 5.2 | 6.6 | 17.1 |
| fault `logic_no_sixth_count` (logic bench once) | 0.7 |  |  | 0.7 |

The whole run took 141.4 CPU minutes, within the 150 it may take, and no bench took over 25 at any corner (the loop at ff came nearest with 20.9). Two benches at a time, as on a two-core machine, would take about 71 minutes plus the tests; that is an estimate from the CPU minutes, not a run.

## Getting started

You need the machine's design tools on `PATH` (ngspice 45 with its XSPICE code models and the Icarus bridge `ivlng`, Icarus Verilog, Verilator, Yosys, OpenROAD, Magic and netgen), the SKY130 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with pip, and the `signoff` command, which judges every figure against the specification and is the project's only sign-off: only SIGNOFF PASS is signed off.

Run the closed loop at the typical corner and print its figures:

    make loop

Install the Python packages, build everything and pass the tests (pytest, then `signoff run` whole on each configuration in `signoff/`, then the pending list):

    .ci/run

Other targets run outside CI: `make layout` (the pfdcp GDS and its picture; `make setup` runs it too), `make flow` (the logic through OpenROAD), `make dcc` (the duty bench at every corner with its samples, about 48 CPU minutes), `make lint` (Verilator and Yosys on the logic), `make loop-whole` (the whole transistor loop at tt, about 90 CPU minutes) and `make crossings` (each block's shortest bench at the crossing corners, recorded in `doc/crossings.md`).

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
| `doc/` | the datasheet, the design review table, the layout, pump, duty, flow and extracted-loop pages, the crossings, the whole transistor run and the notes on design failures |
| `tests/` | pytest cases in `tests/cases/` and the planted faults in `tests/faults/` |

## Closed-loop simulation method

The closed loop is simulated in ngspice with every analog block as transistors and the logic's RTL in Icarus through ngspice's d_cosim bridge. The whole transistor deck runs at its largest time step almost everywhere, about 4 CPU minutes for 100 ns, so the 6 us that the rows need would take hours a corner. The `loop` bench therefore uses the two-run method at tt, ss and ff:

| Run | Blocks on transistors | Span | Figures |
|---|---|---|---|
| block measurements | bias, oscillator, divider cell, corrector load, extracted pfdcp, filter | the `model` bench's runs without its noise and drift runs | lock band, lock voltage and local gain, the V-to-I's pole, pump currents, filter elements |
| lock | every block, loop open, filter at the lock voltage | 80 ns, and a second 80 ns where the start voltage is over 8 mV away | the oscillator's frequency and the end state of every node |
| settling | bias, extracted pfdcp, filter and the kit buffers; oscillator and divider as one behavioural phase accumulator with the V-to-I's pole; the whole `sscg_logic` in d_cosim, started through its registers in the closed-loop state on the found band | 168 reference cycles: 1 ns start error, settling, a 1 ns reference step, the 0.5% divide step through the profile register's held count | `lock_error_ps`, `locked_cycle`, and `phase_step_error_pct` and `divide_step_error_pct` against the model driven by the logged modulus sequence |
| check | every block, started from the lock run's end state | 4 reference cycles | `check_count_errors`, `check_correction_sign`, `dj_pp_ps` with only a straight line removed, `power_mw` |

One whole transistor run at tt, from the chip's own start with a 1 ns phase error, gave a lock error of 28.0 ps against 45.2 ps from the settling run on the same netlist, in 88 CPU minutes (`doc/loop-whole.md`). It ran outside CI on the schematic of commit 97abcae, before the PFD and pump were drawn.
