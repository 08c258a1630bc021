# Duty-cycle corrector and its testbench

The corrector (`spice/dcc.sp`) sets each edge of its output from its own starved ramp. The rising edge follows the input's rising edge through stage s, whose ramp carries a fixed load, and the falling edge follows the input's falling edge through stage r, whose ramp carries the 6-bit binary MIM bank. The two ramps set and reset a NAND latch, so the trim code moves the falling edge alone, and a higher code gives a higher duty. The logic's trim search judges the duty with a clocked comparator that compares the output's average with half the supply. The row `duty` (48.5 to 51.5% after trim, at tt, ss and ff with six mismatch samples at each) is judged by the `dcc` testbench.

## Corrector

| Part | Design |
|---|---|
| Ramps | 52 times the bias current (nominally 520 uA) into each ramp node, trip inverters near 0.7 V |
| Trim bank | units of 3.5 fF (1.15 um square MIM), binary from 1 to 32 units, switched at the bottom plate |
| Fixed load of stage s | 28 units always grounded and 31 cleared units, the bank's state at code 32 |
| Cleared plates | grounded in every reset, through a switch at the plate gated by x1 and one to vss gated by x3 |
| Sense path | three RC sections (24 kOhm and 160 fF, 24 kOhm and 40 fF, 48 kOhm into the comparator's gate) |
| Half-supply reference | 48 kOhm from each rail and the sense path's sections, so both paths are alike |
| Equaliser | transmission gates join each sense node to its twin once the comparator has decided |
| Comparator | StrongARM on ref, input pair 4 um by 2 um, set-reset output latch |

Arrayed devices and capacitors carry `mult` equal to their `m`, so the kit's mismatch model sees the whole array's area.

Every cleared bit's bottom plate floats while its ramp runs and is grounded again in the next reset, so each ramp starts with the same charge whatever the code's history. The plate is grounded only after x3 rises, two inverters after c's reset has begun, so that it is not pulled down while c is still falling.

The comparator decides on the rising edge of ref. Once one of its latch nodes has fallen, the equaliser shorts the sense path to the reference path until ref falls, so the difference between the two paths starts from zero in every reference cycle. The comparator then integrates the output over the low half of ref (13.3 ns) and decides again, with no memory of the previous code. By hand calculation on the ideal network, the three sections leave about 1 mV of 750 MHz ripple on the comparator's input.

## Testbench

The testbench is a plain ngspice deck, `benches/dcc.sp`, with the script `benches/dcc_post.py` run after it.

| Block | Netlist | Connections |
|---|---|---|
| Bias generator | schematic | enabled through a kit buffer; idcc into the corrector; icp and ivco into PMOS diodes |
| Input driver | the oscillator's last two restorer inverters (wn 1 wp 2, then wn 2 wp 4) and their 2 fF and 10 fF wire loads | driven by a 750 MHz pulse with 60 ps edges, standing for the restorer's first inverter |
| Divider load | 1.2 um square MIM capacitor, about 4 fF | stands for the first divider cell's clock gates |
| Trim code | six `sky130_fd_sc_hd__inv_1` kit cells | the control block sets their inputs |
| Comparator clock | `sky130_fd_sc_hd__buf_2` | 37.5 MHz with 100 ps edges |
| Corrector (`dcc`) | schematic with its wire loads | vmid from the bias, unused |
| Output buffer (`outbuf`) | schematic with its wire loads | into a 6.9 um square MIM capacitor, 100 fF |
| Comparator output | `sky130_fd_sc_hd__inv_1` | the logic's synchroniser input |

The sense path starts at half the supply, as after lock. The time step is at most 27 ps with the trapezoidal method.

### Trim search

One transient holds the whole run, paused after each decision. The control block runs the logic's search at input duties of 42, 58 and 50% in turn. It starts at code 32, reads `cmp` 8 ns after each rising edge of ref, clears the bit under trial when `cmp` is high, sets the next bit, and after six steps reads `cmp` once more on the final code. As in the logic, the search fails if it ends at code 63 with `cmp` low or at code 0 with `cmp` high. Each step lasts one reference cycle, where the logic allows 32, because the equaliser leaves the comparator no memory of the previous code.

The script measures the duty of `clk_out` at half the supply over every whole cycle, rising edge to rising edge, and gives each cycle to the window in which it falls. The trimmed duty at each input is the mean over the cycles that fall between 5 ns after the final code is set and the final read, about 16 cycles.

### Code sweep

After the three searches every code from 0 to 63 is applied at the 50% input for one cycle each, changed 0.6 ns after the input rises, while c is held low. A code's falling edge comes 0.7 to 1.3 periods after the change, so its window is centred there. The largest and smallest differences between adjacent codes, the mean step and the duty at codes 0 and 63 come from this sweep. Single cycles at one code scatter by up to 0.15% at ff around the edges of ref. In runs with 3.0 fF units, where each code was held for two cycles, the first cycle after a change differed from the second by up to 0.3% at tt and ss and 0.9% at ff. The sweep's largest and smallest steps therefore carry that scatter, and the mean step is the firmer figure.

### Printed figures

| Figure | From | Meaning |
|---|---|---|
| `duty_pct` | script | the trimmed duty furthest from 50% of the three inputs |
| `duty_42_pct`, `duty_58_pct`, `duty_50_pct` | script | trimmed duty at each input |
| `code_42`, `code_58`, `code_50` | script | final code at each input |
| `trim_fails` | script | searches that end as the logic's `trim_fail` |
| `step_max_pct`, `step_min_pct` | script | largest and smallest change of duty from one code to the next in the sweep |
| `step_mean_pct` | script | mean step from code 0 to code 63 |
| `range_low_pct`, `range_high_pct` | script | duty at codes 0 and 63 less 50%, at the 50% input |
| `cpu_minutes` | script | ngspice's analysis time |
| `plate_low_v`, `plate_high_v` | deck | lowest and highest bottom plate level of the bank and the fixed load over the sweep |

A missing or garbled record line, a missing input, a sweep without all 64 codes, a window with no whole cycle, or a missing waveform file stops the script with an error and no figure. The deck has no measure that the search expects to fail, so the bench lists no `may_fail`.

## Results

Every figure below is from `signoff sim signoff/sscg.toml dcc -j 2` on the schematics at commit 6a2565e: `--corner tt,ss,ff --samples 0` for the corner runs, and `--samples 6` at each corner for the mismatch samples. The samples at ff were run on their own with `--corner ff`.

| Corner | Trimmed duty at 42, 58 and 50% (%) | Final codes | `duty_pct`, 6 samples (%) | Codes for 50%, samples |
|---|---|---|---|---|
| tt | 50.10, 50.31, 50.23 | 50, 13, 31 | 49.80 to 50.54 | 29 to 32 |
| ss | 49.61, 49.90, 49.51 | 48, 14, 30 | 49.14 to 49.60 | 28 to 32 |
| ff | 50.17, 50.47, 50.37 | 57, 9, 33 | 49.52 to 50.64 | 30 to 32 |

The row `duty` is met in all 21 runs, with 49.14% at ss sample 3 as the worst, and no search ends as `trim_fail`. The search stops on the last code that the comparator judges below half or the first it judges above, so the trimmed duty lies within about one step of the comparator's threshold. At ss 20 of the 21 searches end below 50%, by up to 0.9%.

| Corner | Mean step (%) | Largest sweep step (%) | Smallest sweep step (%) | Code 0 and code 63 (%) | Lowest plate (V) |
|---|---|---|---|---|---|
| tt | 0.43 | 0.61 | 0.16 | -13.2, +13.8 | -0.21 |
| tt, 6 samples | 0.41 to 0.47 | 0.67 to 0.79 | 0.09 to 0.26 | -14.3 to -12.3, +12.5 to +16.1 | -0.23 to -0.22 |
| ss | 0.47 | 0.66 | 0.28 | -14.7, +14.6 | -0.29 |
| ss, 6 samples | 0.45 to 0.50 | 0.63 to 0.71 | 0.25 to 0.34 | -16.0 to -13.3, +13.8 to +16.6 | -0.32 to -0.29 |
| ff | 0.33 | 0.81 | -0.12 | -10.7, +10.3 | -0.15 |
| ff, 6 samples | 0.31 to 0.36 | 0.78 to 1.09 | -0.75 to -0.17 | -11.6 to -9.9, +9.0 to +12.0 | -0.17 to -0.16 |

The range covers the 42% and 58% inputs with at least 1% to spare in every run. The mean step is under 0.5% of duty everywhere but one ss sample (0.502%). The sweep's single-cycle steps exceed 0.5% in every run and fall below zero at ff. Those are single cycles just after a code change, so they carry the scatter described under the code sweep, and no run holds each code long enough to measure its settled step.

At ss, with a 58% input and no mismatch, a separate 20 ns run of the same netlist gives 62.1% at code 40, 65.8% at code 48 and 71.9 to 72.7% at code 56, and at code 63 the output stops switching. A 58% input leaves stage r's ramp the shortest low phase of the three inputs. With that input the search clears bit 5 at its first step, so these codes are reached only through the trim override.

### CPU time

| Corner | Corner run | 6 samples |
|---|---|---|
| tt | 2.30 | 2.06 to 2.53 |
| ss | 2.06 | 2.08 to 2.27 |
| ff | 2.27 | 2.25 to 2.53 |

Figures are ngspice's analysis time in minutes, from runs two at a time on a shared machine. The 21 runs of a whole sign-off take about 48 CPU minutes. Each run simulates about 670 ns: 21 decisions of one reference cycle each and the 64-cycle sweep, at about 0.2 CPU seconds a nanosecond.

## Running it

The bench is not part of the sign-off run, because its 48 CPU minutes do not fit the whole run's budget with the other benches. Its entry is in `benches/dcc.toml`, and `make dcc` appends it to a copy of the sign-off configuration in `build/dcc/` and runs every corner with its samples:

    make dcc

The `duty` row stays in the pending list until the bench fits the sign-off run.

The script's tests are in `tests/cases/test_dcc.py`.
