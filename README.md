# dumpling-spread

dumpling-spread is a spread-spectrum clock generator for the half-rate transmitter of a 1.5 Gb/s SATA-class link, in SKY130 at 1.8 V. A fractional-N charge-pump PLL multiplies a 37.5 MHz reference by 20 to 750 MHz. A MASH 1-1-1 modulator, fed by a triangle profile, sweeps the divide ratio down to 19.9009 and back every 1200 reference cycles, so the clock is down-spread by about 5000 ppm at 31.25 kHz. A duty-cycle corrector and a CMOS buffer follow the loop, because the serialiser uses both clock edges.

```
 ref ──► PFD ──up/dn──► CP ──► LF ──vctrl──► VCO ──► DCC ──► OUTBUF ──► clk_out
        en ▲           en ▲  preset ▲  b[4:0] │  │   t[5:0] │   cmp │
                                              │  ▼          │       │
          fb ◄──────────── MMD 16..31 ◄───────┘  settle     │       │
                              ▲ p[3:0]                      │       │
          ┌───────────────────┴─────────────────────────────┴───────┴──┐
          │ logic: triangle profile and MASH 1-1-1 (built), sequencer, │
          │ band search, lock detect, registers, duty trim (pending)   │
          └────────────────────────────────────────────────────────────┘
 BIAS (beta multiplier with start-up) feeds CP, VCO and DCC, and drives the buffered vmid.
```

## Results

Figures from one whole `signoff run signoff/sscg.toml` in a clean clone (schematic with junction areas and estimated wire loads). The loop figures come from the two-run method described below, and each names its run.

| Figure | tt | ss | ff | Limit | Bench and run |
|---|---|---|---|---|---|
| Lowest band at 0.45 V (MHz) | 464.0 | 457.8 | 501.8 | at most 600 | `vco`, transistors |
| Highest band at 1.25 V (MHz) | 1085.7 | 1046.0 | 1154.1 | at least 900 | `vco`, transistors |
| Least band overlap (%) | 17.0 | 9.8 | 21.4 | at least 3 | `vco`, transistors |
| Local oscillator gain at 750 MHz (MHz/V) | 211.0 | 140.1 | 257.8 | 150 to 250 planned | `vco`, transistors |
| Lock error, last 32 cycles (ps) | 16.3 | 25.9 | 6.0 | at most 100 | `loop`, settling run |
| Deterministic jitter, peak-to-peak (ps) | 15.2 | 43.8 | 31.2 | at most 25 | `loop`, ten-cycle check on transistors |
| Analog power in lock (mW) | 3.58 | 3.43 | 3.86 | at most 18 at tt | `loop`, ten-cycle check on transistors |
| Count errors and correction sign in the check | 0, right | 0, right | 0, right | | `loop`, ten-cycle check on transistors |
| Mean modulus after the 0.5% step (110 cycles) | 19.900 | 19.900 | 19.900 | 19.9009 | `loop`, settling run |
| Preset drift of vctrl (mV) | 2.6e-8 | 2.2e-8 | 4.9e-8 | at most 12 | `preset`, transistors |
| Divider count errors at 1.15 times the top band | 0 | 0 | 0 | 0 | `divider`, transistors |
| Oscillator error at band search start (%) | 0.24 | 4.13 | 0.04 | at most 0.3 | `vco_start`, transistors |
| Loop bench CPU time (minutes) | 40.1 | 39.6 | 42.0 | | `loop` |

The rows met at tt include `lock_typical`. Deterministic jitter at ss and ff and the oscillator's start-up error at ss are not met and stand in `signoff/pending`. The longest bench is `loop` at ff, 42.0 CPU minutes, and a whole run of the configuration took about 190 CPU minutes (47 minutes on 8 cores; about 100 minutes are expected on 2).

![Tuning curves at tt](doc/img/tuning_tt.png)

![Lock transient at tt](doc/img/lock_tt.png)

The plots are made by `tools/plot_tuning.py` and `tools/plot_lock.py` from the `vco` bench's band table and the `loop` bench's settling record at tt.

Only `SIGNOFF PASS` from the `signoff` command is a sign-off. The figures above are from the schematic (every block as transistors, with junction areas and estimated wire loads); no block is drawn yet. Every row that is not met, and every part of the specification not built yet, is listed in `signoff/pending`, which CI prints.

## Getting started

You need the machine's design tools on `PATH` (ngspice 45 with its XSPICE code models and the Icarus bridge `ivlng`, Icarus Verilog, Yosys), the SKY130 kit under `$PDK_ROOT`, Python 3 with pip, and the `signoff` command, which judges every figure against the specification and is the project's only sign-off.

Run the closed loop at the typical corner and print its figures:

    make loop

Install the Python packages, build everything and pass the tests (pytest, then `signoff run` whole on each configuration in `signoff/`, then the pending list):

    .ci/run

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, with estimated wire loads in `spice/wires/`; `mmd.sp` and `sscg.sp` are the levels above the cells |
| `rtl/` | the divider-domain logic: triangle profile, MASH 1-1-1, modulus register |
| `benches/` | command benches run by `signoff`, the measurement library, the d_cosim wrapper and the behavioural stand-ins |
| `model/` | the Python MASH, bit-exact with the RTL |
| `tools/` | kit tables (gm/ID, current density, gain, fT, inverter delay) and the copy of the kit's buffer cells |
| `tables/` | generated kit tables at tt, ss and ff, cited by the device comments |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the notes on design failures |
| `tests/cases/` | pytest cases |

## Closed-loop simulation method

The closed loop is simulated in ngspice with every analog block as transistors and the modulator's RTL in Icarus through ngspice's d_cosim bridge. 200 ns of the whole transistor deck at tt, at 200 time steps a VCO cycle, took 3.3 CPU minutes, so the 6.6 us that the loop bench needs would take about 109 CPU minutes a corner. That is over the 30 minutes a corner allowed for one run, so the `loop` bench uses the two-run method at tt, ss and ff:

| Run | Blocks on transistors | Span | Figures |
|---|---|---|---|
| settling | bias, PFD, pump, filter and the kit buffers; oscillator and divider behavioural, fitted by the bench to the transistor oscillator at that corner | 1 ns phase error, settling, 1.5 us integer hold, 0.5% divide step through the MASH, settling | `lock_error_ps`, `step_settled_ps`, `modulus_mean`, `initial_phase_error_ps` |
| check | every block | ten reference cycles from the settled filter voltages | `check_count_errors`, `check_correction_sign`, `dj_pp_ps`, `power_mw` |

The bench first finds the band by a binary search of short transistor runs of the bias and oscillator at vmid, then fits the behavioural oscillator from runs at vmid and plus and minus 50 mV. Each figure names its run in the bench's output. The behavioural stand-ins are in `benches/behavioural/`, and the record of putting the transistor blocks into the loop one at a time is in `doc/notes/loop-swaps.md`.
