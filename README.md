# dumpling-spread

dumpling-spread is a spread-spectrum clock generator for the half-rate transmitter of a 1.5 Gb/s SATA-class link, in SKY130 at 1.8 V. A fractional-N charge-pump PLL multiplies a 37.5 MHz reference by 20 to 750 MHz. A MASH 1-1-1 modulator, fed by a triangle profile, sweeps the divide ratio down to 19.9009 and back every 1200 reference cycles, so the clock is down-spread by about 5000 ppm at 31.25 kHz. A duty-cycle corrector and a CMOS buffer follow the loop, because the serialiser uses both clock edges. The logic starts the chip, finds the oscillator's band, closes the loop, watches lock and trims the duty cycle on its own.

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

Every figure below comes from one whole `signoff run signoff/sscg.toml` made by `.ci/run` in a fresh clone of commit e568440 with an empty HOME (32 minutes on 8 cores), on the schematic with junction areas and estimated wire loads; no block is drawn yet. The `model` and `logic` figures are the phase-domain model's, with parameters that the `model` bench measured on the transistors at the same corner. Random jitter is an estimate from `.noise` and the impulse sensitivity, not a simulated jitter. The loop figures come from the two-run method described below, and each names its run.

| Figure | tt | ss | ff | Limit | Bench and run |
|---|---|---|---|---|---|
| Lowest band at 0.45 V (MHz) | 479.6 | 405.8 | 585.4 | at most 600 | `vco`, transistors |
| Highest band at 1.25 V (MHz) | 1065.4 | 916.6 | 1236.7 | at least 900 | `vco`, transistors |
| Least band overlap (%) | 17.2 | 15.6 | 16.8 | at least 3 | `vco`, transistors |
| Local oscillator gain at 750 MHz (MHz/V) | 225 | 195 | 242 | 150 to 250 planned | `vco`, transistors |
| Spur from 10 mV of supply ripple at 37.5 MHz (dBc) | -37.4 | -37.6 | -41.0 | at most -35 (own row) | `vco`, transistors |
| Margin of a band found at the other temperature end (mV) | 283 | 210 | 279 | at least 0 (own row) | `vco`, transistors |
| Oscillator error at band search start (%) | 0.0015 | 0.0008 | 0.0055 | at most 0.3 (own row) | `vco_start`, transistors |
| Oscillator drift after settle falls (ppm/us) | -11.6 | -16.3 | -23.0 | within 50 (own row) | `vco_start`, transistors |
| Divider count errors at 1.15 times the top band | 0 | 0 | 0 | 0 (own row) | `divider`, transistors |
| Latest p after fb that counts right (ns) | 4.39 | 4.50 | 3.79 | at least 3 (own row) | `divider`, transistors |
| Preset drift of vctrl (mV) | 3.1e-08 | 2.1e-08 | 5.3e-08 | at most 12 (own row) | `preset`, transistors |
| Lock error, last 32 cycles (ps) | 20.2 | 32.4 | 13.5 | at most 100 | `loop`, settling run |
| Deterministic jitter in lock, peak-to-peak (ps) | 3.44 | 7.00 | 8.43 | at most 25 | `loop`, check run on transistors |
| Trend removed from it, peak-to-peak (ps) | 0.74 | 2.37 | 3.25 |  | `loop`, check run on transistors |
| Analog power in lock (mW) | 3.67 | 3.30 | 4.13 | at most 18 at tt | `loop`, check run on transistors |
| Model against transistors, phase step (%) | 13.3 | 15.7 | 12.5 | at most 20 | `loop`, settling run and model |
| Model against transistors, 0.5% divide step (%) | 8.6 | 3.7 | 3.7 | at most 20 | `loop`, settling run and model |
| Peak reduction at 100 kHz RBW (dB) | 13.69 | 13.66 | 13.81 | at least 12 (stretch 14) | `model`, model |
| Integrated random jitter, 10 kHz to 18.75 MHz (ps rms, estimate) | 10.07 | 11.85 | 9.95 | at most 15 (stretch 12) | `model`, model |
| Spread depth, fitted triangle (ppm) | 4972.8 | 4983.0 | 4967.3 | 4950 to 5000 | `model`, model |
| Modulation rate (kHz) | 31.252 | 31.251 | 31.252 | 30 to 33 | `model`, model |
| Lock time from reset, band search included (us) | 17.68 | 17.68 | 17.68 | at most 30 | `model`, logic in Icarus around the model |
| Crossover (MHz) | 1.13 | 0.92 | 1.29 |  | `model`, model |
| Phase margin with the sampling delay (degrees) | 52.4 | 52.8 | 52.2 |  | `model`, model |
| Closed-loop -3 dB bandwidth (MHz) | 2.05 | 1.66 | 2.34 | below 3.75 | `model`, model |
| Pump source current at lock (uA) | 49.5 | 40.0 | 61.3 |  | `model`, transistors |
| Logic bench failures | 0 | | | 0 | `logic`, RTL in Icarus around the model |
| Logic bench cases | 18 | | | at least 6 | `logic`, RTL in Icarus around the model |
| Unknown outputs after reset | 0 | | | 0 | `logic`, RTL in Icarus |

The `model` bench splits the random jitter by source:

| Source of random jitter (ps rms, estimate) | tt | ss | ff |
|---|---|---|---|
| oscillator | 8.43 | 8.06 | 9.11 |
| reference buffer | 5.22 | 8.44 | 3.70 |
| filter resistors | 1.27 | 1.50 | 1.04 |
| bias into the oscillator | 0.91 | 1.07 | 0.97 |
| pump | 0.73 | 0.93 | 0.57 |

The lock time is the sequencer's own length at every corner (lock declared at reference cycle 663), because the loop settles within the first lock-detection windows. The 14 dB peak-reduction stretch row is missed (13.66 dB at ss) and the 12 ps jitter stretch row is met (11.85 ps at ss). The reference spur, the duty cycle after trim and the logic's flow are not built yet and stand in `signoff/pending` with every other open item.

![Tuning curves at tt](doc/img/tuning_tt.png)

![Lock transient at tt](doc/img/lock_tt.png)

![Phase noise by source at tt](doc/img/phase_noise_tt.png)

`tools/plot_tuning.py` draws the tuning curves from the `vco` bench's band table, `tools/plot_lock.py` the lock transient from the `loop` bench's settling record, and `tools/plot_noise.py` the phase noise by source from the committed corner parameters in `model/corners/`.

Only `SIGNOFF PASS` from the `signoff` command is a sign-off. That run ended SIGNOFF OPEN, with every failed item on the pending list.

## CPU time of the sign-off run

CPU minutes of each bench in the same run, as each bench printed them. signoff ran up to eight benches at once on an eight-core machine.

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| `loop` | 19.5 | 17.6 | 24.0 | 61.2 |
| `model` | 8.8 | 8.1 | 10.1 | 27.0 |
| `vco_start` | 7.5 | 6.4 | 16.2 | 30.0 |
| `vco` | 4.3 | 3.7 | 5.3 | 13.3 |
| `divider` | 2.1 | 2.2 | 2.2 | 6.5 |
| `preset` | 0.9 | 0.9 | 0.9 | 2.7 |
| `logic` | 0.8 |  |  | 0.8 |
| all benches | | | | 141.5 |
| faults (model bench at three corners, logic bench once) | | | | 18.4 and 0.6 |

The benches took 141.5 CPU minutes and the two faults 19.0, so the whole run took 160.5 CPU minutes, over the 150 it may take; no bench took over 25 at any corner, the loop at ff came nearest with 24.0. Two benches at a time, as on a two-core machine, would take about 80 minutes; that is an estimate from the CPU minutes, not a run. The over-run stands in `signoff/pending` (`cpu_budget`, with `loop_cpu`, `model_bench_cpu` and `vco_start_time`).

## Getting started

You need the machine's design tools on `PATH` (ngspice 45 with its XSPICE code models and the Icarus bridge `ivlng`, Icarus Verilog, Verilator and Yosys), the SKY130 kit under `$PDK_ROOT`, Python 3 with pip, and the `signoff` command, which judges every figure against the specification and is the project's only sign-off.

Run the closed loop at the typical corner and print its figures:

    make loop

Install the Python packages, build everything and pass the tests (pytest, then `signoff run` whole on each configuration in `signoff/`, then the pending list):

    .ci/run

Other targets run outside CI: `make lint` (Verilator and Yosys on the logic), `make loop-whole` (the whole transistor loop at tt, about two CPU hours) and `make crossings` (each block's shortest bench at the crossing corners, recorded in `doc/crossings.md`).

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, with estimated wire loads in `spice/wires/`; `mmd.sp` and `sscg.sp` are the levels above the cells |
| `rtl/` | the logic, `sscg_logic`: sequencer, band search, lock detection, duty trim, registers, triangle profile and MASH 1-1-1 |
| `model/` | the phase-domain model (loop plant, linear loop and noise, spread spectrum, agreement with the transistors), the Python MASH, and the corner parameters in `model/corners/` |
| `benches/` | the command benches run by `signoff`, the block measurements, the measurement library, the logic's cocotb bench in `benches/logic/`, the d_cosim wrappers and the behavioural stand-ins |
| `tools/` | kit tables, the copy of the kit's buffer cells, the plot scripts and the crossing corners |
| `tables/` | generated kit tables at tt, ss and ff, cited by the device comments |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the crossings, the whole transistor run and the notes on design failures |
| `tests/` | pytest cases in `tests/cases/` and the planted faults in `tests/faults/` |

## Closed-loop simulation method

The closed loop is simulated in ngspice with every analog block as transistors and the modulator's RTL in Icarus through ngspice's d_cosim bridge. The whole transistor deck runs at its largest time step almost everywhere, about 4 CPU minutes for 100 ns, so the 6 us that the rows need would take hours a corner. The `loop` bench therefore uses the two-run method at tt, ss and ff:

| Run | Blocks on transistors | Span | Figures |
|---|---|---|---|
| block measurements | bias, oscillator, divider cell, corrector load, PFD, pump, filter | the `model` bench's runs without its noise runs | lock band, lock voltage and local gain, pump currents, filter elements |
| lock | every block, loop open, filter at the lock voltage | 80 ns | the oscillator's frequency and the band plates' running levels |
| settling | bias, PFD, pump, filter and the kit buffers; oscillator and divider as one behavioural phase accumulator | 168 reference cycles: 1 ns start error, settling, a 1 ns reference step, the 0.5% divide step through the MASH | `lock_error_ps`, and `phase_step_error_pct` and `divide_step_error_pct` against the model driven by the logged modulus sequence |
| check | every block, started in lock as the chip starts (settle high, starved ground and band plates at their running levels) | 4 reference cycles | `check_count_errors`, `check_correction_sign`, `dj_pp_ps` with only a straight line removed, `power_mw` |

One whole transistor run at tt, from the chip's own start with a 1 ns phase error, gave a lock error of 18.0 ps against 20.2 ps from the settling run, in 103 CPU minutes (`doc/loop-whole.md`, run outside CI on an earlier oscillator netlist). The logic's own d_cosim view does not run in the loop deck yet, and that is on the pending list.
