# Duty-cycle corrector and its testbench

The corrector (`spice/dcc.sp`) sets each edge of its output from its own starved ramp. The rising edge follows the input's rising edge through stage s, whose ramp carries a fixed load, and the falling edge follows the input's falling edge through stage r, whose ramp carries the 6-bit binary MIM bank. The two ramps set and reset a NAND latch, so the trim code moves the falling edge alone, and a higher code gives a higher duty. The logic's trim search judges the duty with a clocked comparator that compares the output's average with half the supply. The row `duty` (48.5 to 51.5% after trim, at tt, ss and ff with six mismatch samples at each) is judged by the `dcc` testbench.

## Corrector

| Part | Design |
|---|---|
| Ramps | 52 times the bias current (nominally 520 uA) into each ramp node, trip inverters near 0.7 V |
| Trim bank | units of 3.5 fF (1.15 um square MIM), binary from 1 to 32 units, switched at the bottom plate |
| Fixed load of stage s | 28 units always grounded and 31 cleared units, the bank's state at code 32 |
| Cleared plates | grounded in every reset, through a switch at the plate gated by x1 and one to vss gated by x3 |
| Sense path | from `sns`, tied to `clk_out` at the top, through three RC sections (24 kOhm and 160 fF, 24 kOhm and 40 fF, 48 kOhm into the comparator's gate) |
| Half-supply reference | 48 kOhm from each rail and the sense path's sections, so both paths are alike |
| Equaliser | transmission gates join each sense node to its twin once the comparator has decided |
| Comparator | StrongARM on ref, input pair 4 um by 2 um, set-reset output latch |

Arrayed devices and capacitors carry `mult` equal to their `m`, so the kit's mismatch model sees the whole array's area.

Every cleared bit's bottom plate floats while its ramp runs and is grounded again in the next reset, so each ramp starts with the same charge whatever the code's history. The plate is grounded only after x3 rises, two inverters after c's reset has begun, so that it is not pulled down while c is still falling.

The duty is sensed at `clk_out`, the serialiser's pin, after the output buffer, so the buffer's skew and the pin's load are inside the loop that the trim closes (design review, R19). The pin may carry 50 to 150 fF. The buffer's output resistance is small against the first section's 24 kOhm, so the half-supply path, 24 kOhm Thevenin into the same sections, stays matched to it.

The search sets the code once the loop is locked, and the logic then keeps tracking it in ready: the comparator is read every 32 reference cycles and the code moves by one on a net of four like decisions (datasheet, Logic). Tracking follows the load, the supply and the temperature as long as the bank's range reaches the input, which it does not yet do over the whole temperature range (see Results).

The comparator decides on the rising edge of ref. Once one of its latch nodes has fallen, the equaliser shorts the sense path to the reference path until ref falls, so the difference between the two paths starts from zero in every reference cycle. The comparator then integrates the output over the low half of ref (13.3 ns) and decides again, with no memory of the previous code. By hand calculation on the ideal network, the three sections leave about 1 mV of 750 MHz ripple on the comparator's input.

## Testbench

Three testbenches judge the corrector in the sign-off run: `dcc` (the trim search into the `clk_out` load, with six mismatch samples at each corner), `dcc_sweep` (every code held until settled) and `dcc_temperature` (the trim found at -40 C, held and tracked at 125 C, then held and tracked back at -40 C). Each drives one copy of the same chain, from a source shaped like the ring's node n1 through the oscillator's output stage to the serialiser pin. The chain is the subcircuit `chain` in `benches/dcc.sp`. The code sweep deck holds a copy of it, and the temperature script reads it and the n1 source from the trim search deck.

| Block | Netlist | Connections |
|---|---|---|
| Ring node n1 | pulse source, 750 MHz, 0.35 V to the supply, 330 ps rising and 215 ps falling edges | drives the restorer's first gate |
| Level restorer | copy of the oscillator's XML1 to XML6, with its 1, 2 and 10 fF wire loads on la, lb and the output | its output is the corrector's input |
| Divider load | 1.2 um square MIM capacitor, about 4 fF | stands for the first divider cell's clock gates |
| Bias generator | schematic | idcc into the corrector, icp into a PMOS diode, ivco open |
| Trim code | six `sky130_fd_sc_hd__inv_1` kit cells | the control block sets their inputs |
| Comparator clock | `sky130_fd_sc_hd__buf_2` | 37.5 MHz with 100 ps edges; held low in the code sweep |
| Corrector (`dcc`) | schematic with its wire loads | `sns` tied to `clk_out`, vmid from the bias |
| Output buffer (`outbuf`) | schematic with its wire loads | into a kit MIM capacitor at `clk_out` |
| Pin load | square MIM capacitor sized from the chain's parameter `load` (8.51 um for 150 fF, 4.85 um for 50 fF) | the datasheet's load range |
| Comparator output | `sky130_fd_sc_hd__inv_1` | the logic's synchroniser input |

The kit's MIM capacitor (the combined models that signoff includes) is 2 fF/um2 over a side grown by 0.15 um, with no perimeter term, so the chain draws the pin load with a side of sqrt(load / 2 fF) - 0.15 um. The values are nominal and move with the corner's capacitance. The sense path starts at half the supply, as after lock. Every deck uses the trapezoidal method with a time step of at most 27 ps and the KLU solver, which saved 7% against the default.

### Input

The n1 source stands for the ring's node in lock. Its levels and edges come from a transient of the bias generator and the oscillator at the band nearest 750 MHz with vctrl at 0.85 V (code 10 at tt, 4 at ss and 22 at ff), run in a scratch deck through `signoff sim`. There n1 swings from the starved ground level (0.35 V at tt, 0.32 V at ss, 0.39 V at ff) to about 0.1 V above the supply, and its 20 to 80% edges take 195 ps rising and 126 ps falling at tt (180 and 153 ps at ss, 217 and 119 ps at ff). The source uses the tt levels, and linear edges with the same 20 to 80% times, at every corner. A smooth source without breakpoints ran the trim search a third faster, but single cycles then scattered by up to 0.5%, so the pulse source stays.

Each deck first runs 8.2 ns with a 0.4 ns pulse width and measures the duty at the restorer's output over one cycle. That duty falls one for one with the width, so the deck then sets the width for a duty of 42, 50 or 58% at the restorer's output. The pulse's delay moves with its width, so n1 falls, and the restorer's output rises, at the same moment of every period. The scripts check that the duty at the restorer's output is within 0.5% of the one set.

### Trim search

The `dcc` deck holds one chain into the load given by the deck parameter `cload` (150 fF unless set), and runs the whole search in one transient, paused after each decision. At input duties of 42, 58 and 50% in turn, the control block runs the logic's search. It starts at code 32, reads `cmp` 8 ns after each rising edge of ref, clears the bit under trial when `cmp` is high, sets the next bit, and after six steps reads `cmp` once more on the final code. As in the logic, the search fails if it ends at code 63 with `cmp` low or at code 0 with `cmp` high. Each step lasts one reference cycle, where the logic allows 32, because the equaliser leaves the comparator no memory of the previous code.

The script measures the duty at half the supply over every whole cycle, rising edge to rising edge, and gives each cycle to the window in which it falls. The trimmed duty of each search is the mean over the cycles that fall between 5 ns after the final code is set and the final read, about 16 cycles, at the corrector's output and at `clk_out`. An output that stops switching in a window is given its share of time above half the supply (0 or 100%) and is counted in `stopped_windows`. The lowest bottom plate of the bank (nets c0 to c5) is taken over the whole run, in which the search changes the code 8 ns after ref rises, whatever the phase of the output.

The mismatch samples run at the default load, the heavy end of the load range. The light end is run by the row `duty_load`, which sets `cload` to 50 fF through signoff's `at` key at each corner, without samples, so `signoff sim` of the `dcc` bench at a corner runs both loads. signoff writes its `.param cload` both before and after the deck's own, and ngspice takes the last, so the row's value replaces the deck's default (`load_ff` prints the load that a run used). To run one load alone, use:

    signoff sim signoff/sscg.toml dcc --corner tt --samples 0 --at cload=50f --out build/dcc/load50

### Code sweep

The `dcc_sweep` deck holds one chain into 150 fF with the comparator's clock held low. At input duties of 42, 50 and 58% in turn, it applies every code from 0 to 63 and holds each for four cycles. Even codes change 0.15 periods after the restorer's output rises, while c is held low, and odd codes 0.05 periods before it, while c is high. An output cycle is given to the restorer's cycle whose rise comes last before it, and that to the code in force 0.3 periods after its rise, when stage r's ramp has not yet started.

The first cycle after a change is not settled (it differs from the next two by up to 0.4% at tt and 0.7% at ff), and the last cycle before a change made while c is high is moved by that change, by up to 1%. The settled duty of a code is therefore the mean of its second and third cycles, which agree within `settling_pct`. A code whose output has neither settled cycle is counted in `stopped_codes`, is given 100% if the output stayed mostly high and 0% if low, and takes part in no step. The lowest bottom plate is taken over the whole sweep.

### Temperature

The `dcc_temperature` command bench runs three decks in turn for a 42% and then a 58% input, at the corner's process and supply, each with one chain into 150 fF. The temperature is set by a `.temp` line placed after the header, which sets the corner's own. The input duty is set at each temperature.

1. At -40 C, the trim search as above.
2. At 125 C, the codes found at -40 C, held and tracked.
3. At -40 C, the codes that tracking reached at 125 C, held and tracked back.

There is no second search at 125 C, because the reverse direction starts from the code that the chip holds once it has tracked to 125 C. From the other end's codes, the logic's READY tracking runs: one decision each reference cycle, the code up by one when `cmp` is low and down by one when it is high. The logic steps only after several equal decisions. The deck steps on every decision, because the equaliser leaves the comparator no memory of the previous code. A chain stops when its direction has reversed twice, so that the code toggles between two adjacent codes, or after 12 decisions. A run stopped there has not settled, is counted in `track_limited`, and its duty after the swing is the worse of its last two codes. Tracking that would pass code 0 or 63 stops as the logic's `trim_fail` and is counted in `track_fails`. The held duty is that of the first decision's window, and the duty after the swing is the worse of the two toggle codes' latest windows.

### Printed figures

| Figure | Bench | Meaning |
|---|---|---|
| `duty_pct` | `dcc` | the trimmed duty at `clk_out` furthest from 50% of the three searches |
| `duty_clk_42_pct`, `duty_clk_50_pct`, `duty_clk_58_pct` | `dcc` | trimmed duty at `clk_out` for each input |
| `duty_out_42_pct` and the like | `dcc` | the same at the corrector's output |
| `duty_in_42_pct` and the like | `dcc` | duty at the restorer's output in the same window |
| `code_42` and the like | `dcc` | final code of each search |
| `load_ff` | `dcc` | the `clk_out` load that the run used |
| `trim_fails` | `dcc`, `dcc_temperature` | searches that end as the logic's `trim_fail` |
| `stopped_windows` | `dcc`, `dcc_temperature` | windows in which the output had stopped |
| `clk_out_rise_ps`, `clk_out_fall_ps` | `dcc` | slowest 20 to 80% edges at `clk_out` after the first 5 ns |
| `plate_low_v` | `dcc`, `dcc_sweep` | lowest bottom plate of the bank over the run |
| `step_max_pct`, `step_min_pct` | `dcc_sweep` | largest change of settled duty between adjacent codes, and the smallest with its sign, over the three inputs |
| `duty_58_code0_pct`, `duty_42_code63_pct` | `dcc_sweep` | settled duty at code 0 with a 58% input and at code 63 with a 42% input |
| `range_low_pct`, `range_high_pct` | `dcc_sweep` | settled duty at codes 0 and 63 less 50%, at the 50% input |
| `stopped_codes`, `settling_pct` | `dcc_sweep` | codes whose output has no settled cycle, and the largest spread of a code's settled cycles |
| `code_cold_42`, `code_cold_58` | `dcc_temperature` | codes found by the search at -40 C |
| `duty_trim_cold_42_pct`, `duty_trim_cold_58_pct` | `dcc_temperature` | trimmed duty at -40 C |
| `duty_held_hot_42_pct` and the like | `dcc_temperature` | duty at 125 C (hot) with the code found at -40 C, or at -40 C (cold) with the code reached at 125 C |
| `duty_track_hot_42_pct`, `code_track_hot_42` and the like | `dcc_temperature` | duty after the swing and its code |
| `duty_swing_pct` | `dcc_temperature` | the duty after the swing furthest from 50% over both directions and inputs |
| `track_steps_max`, `track_limited`, `track_fails` | `dcc_temperature` | most decisions taken by one tracking run, tracking runs stopped at 12 decisions, and tracking runs stopped at an end of the bank |
| `cpu_minutes` | all | ngspice's analysis time (`dcc`, `dcc_sweep`) or the processor time of its six runs (`dcc_temperature`) |

A missing or garbled record line, a missing search or sweep code, an input duty off its target, or a missing waveform file stops the script with an error and no figure. The decks have no measure that the search expects to fail, so the benches list no `may_fail`.

### Rows

| Row | Figure | Limit |
|---|---|---|
| `duty` | `dcc.duty_pct` | 48.5 to 51.5%, into 150 fF, with six mismatch samples at each corner |
| `duty_load` | `dcc.duty_pct` | 48.5 to 51.5%, at 50 fF |
| `dcc_step` | `dcc_sweep.step_max_pct` | at most 0.5% |
| `dcc_monotonic` | `dcc_sweep.step_min_pct` | at least 0 |
| `dcc_range_low` | `dcc_sweep.duty_58_code0_pct` | at most 49% |
| `dcc_range_high` | `dcc_sweep.duty_42_code63_pct` | at least 51% |
| `dcc_plates` | `dcc_sweep.plate_low_v` | at least -0.1 V |
| `duty_swing` | `dcc_temperature.duty_swing_pct` | 48.5 to 51.5% |

The rows other than `duty` run at tt, ss and ff without samples.

### Running the testbenches

The three benches are part of the sign-off run. To run them alone at every corner, with the trim search's samples, use:

    make dcc

Runs of the working tree on top of 5f94da0 (`signoff sim` of each bench at tt, ss and ff with `--samples 0`, and of `dcc` with `--samples 2` at tt), two at a time on a shared machine, took the CPU minutes below.

| Bench | tt | ss | ff |
|---|---|---|---|
| `dcc` at 150 fF | 1.40 | 1.53 | 1.63 |
| `dcc` at 50 fF | 1.44 | 1.14 | 1.78 |
| `dcc`, 2 samples at 150 fF | 1.22, 1.69 | | |
| `dcc_sweep` | 2.80 | 2.19 | 2.47 |
| `dcc_temperature` | 2.76 | 4.09 | 4.00 |

The temperature bench costs most where tracking runs to its 12 decisions (at ss all four runs do). In a run at tt with both inputs' chains side by side in each deck, it took 4.65 CPU minutes against 2.76 with one chain a deck, because a deck of two chains runs until the slower one has settled.

The scripts' tests are in `tests/cases/test_dcc.py`, `test_dcc_sweep.py` and `test_dcc_temperature.py`.

## Results

Every figure below is from the sign-off run of commit fed24ad (`.ci/run` in a fresh clone, confined to two cores), on the schematics with their wire loads. The corrector, its benches and their figures are those of the run of commit ca3b271, except that the light end of the load range is now run alone, so the 150 fF figures come from the six mismatch samples only.

### Trim search

| Corner | Duty at `clk_out` after trim, 42, 50 and 58% inputs, 50 fF (%) | At the corrector's output, 50 fF (%) | Codes, 50 fF | `clk_out` rise and fall at 50 fF (ps) | `clk_out` rise and fall at 150 fF, samples (ps) |
|---|---|---|---|---|---|
| tt | 50.30, 50.39, 49.98 | 50.02, 50.11, 49.72 | 51, 32, 13 | 38.5, 37.5 | 59.3 to 60.3, 56.0 to 56.4 |
| ss | 50.09, 50.06, 50.04 | 50.42, 50.32, 50.29 | 50, 32, 15 | 50.0, 44.8 | 76.3 to 77.2, 75.3 to 76.1 |
| ff | 49.92, 49.66, 49.83 | 49.88, 49.73, 49.80 | 58, 33, 9 | 34.4, 32.8 | 46.2 to 47.8, 40.2 to 40.9 |

| Corner | `duty_pct`, 6 samples at 150 fF (%) | At the corrector's output, samples (%) | Codes for 50%, samples | Searches ending as `trim_fail` | Lowest plate during the searches (V) |
|---|---|---|---|---|---|
| tt | 49.76 to 50.81 | 49.59 to 50.41 | 30 to 33 | 0 | -0.72 |
| ss | 49.54 to 50.47 | 49.63 to 50.45 | 30 to 34 | 0 | -0.63 |
| ff | 49.54 to 50.53 | 49.71 to 50.73 | 31 to 38 | 2 (samples 3 and 4, 42% input, code 63 at 49.76 and 49.99%) | -0.77 |

The rows `duty` and `duty_load` are met in every run. Sensing at `clk_out` holds the trim at both ends of the load range: the trimmed duty at `clk_out` is 49.66 to 50.39% at 50 fF and 49.54 to 50.81% at 150 fF under mismatch, while the corrector's own output differs from `clk_out` by up to 0.4% in a run, which is the buffer's skew that the trim takes out. At ff, in two of six samples, the 42% input needs every code and the search ends at code 63 with the comparator still low, which the logic reports as `trim_fail`, although the duty there is within the row. The range at ff covers a 42% input with only 0.68% to spare (see the sweep), so mismatch takes it away.

### Code sweep

The `dcc_sweep` deck holds one chain into 150 fF with the comparator's clock held low. At input duties of 42, 50 and 58% in turn, it applies every code from 0 to 63 and holds each for four cycles. Even codes change 0.15 periods after the restorer's output rises, while c is held low, and odd codes 0.05 periods before it, while c is high. An output cycle is given to the restorer's cycle whose rise comes last before it, and that to the code in force 0.3 periods after its rise, when stage r's ramp has not yet started.

The first cycle after a change is not settled (it differs from the next two by up to 0.4% at tt and 0.7% at ff), and the last cycle before a change made while c is high is moved by that change, by up to 1%. The settled duty of a code is therefore the mean of its second and third cycles, which agree within `settling_pct`. A code whose output has neither settled cycle is counted in `stopped_codes`, is given 100% if the output stayed mostly high and 0% if low, and takes part in no step. The lowest bottom plate is taken over the whole sweep.

### Temperature

The `dcc_temperature` command bench runs three decks in turn for a 42% and then a 58% input, at the corner's process and supply, each with one chain into 150 fF. The temperature is set by a `.temp` line placed after the header, which sets the corner's own. The input duty is set at each temperature.

1. At -40 C, the trim search as above.
2. At 125 C, the codes found at -40 C, held and tracked.
3. At -40 C, the codes that tracking reached at 125 C, held and tracked back.

There is no second search at 125 C, because the reverse direction starts from the code that the chip holds once it has tracked to 125 C. From the other end's codes, the logic's READY tracking runs: one decision each reference cycle, the code up by one when `cmp` is low and down by one when it is high. The logic steps only after several equal decisions. The deck steps on every decision, because the equaliser leaves the comparator no memory of the previous code. A chain stops when its direction has reversed twice, so that the code toggles between two adjacent codes, or after 12 decisions. A run stopped there has not settled, is counted in `track_limited`, and its duty after the swing is the worse of its last two codes. Tracking that would pass code 0 or 63 stops as the logic's `trim_fail` and is counted in `track_fails`. The held duty is that of the first decision's window, and the duty after the swing is the worse of the two toggle codes' latest windows.

### Printed figures

| Figure | Bench | Meaning |
|---|---|---|
| `duty_pct` | `dcc` | the trimmed duty at `clk_out` furthest from 50% of the three searches |
| `duty_clk_42_pct`, `duty_clk_50_pct`, `duty_clk_58_pct` | `dcc` | trimmed duty at `clk_out` for each input |
| `duty_out_42_pct` and the like | `dcc` | the same at the corrector's output |
| `duty_in_42_pct` and the like | `dcc` | duty at the restorer's output in the same window |
| `code_42` and the like | `dcc` | final code of each search |
| `load_ff` | `dcc` | the `clk_out` load that the run used |
| `trim_fails` | `dcc`, `dcc_temperature` | searches that end as the logic's `trim_fail` |
| `stopped_windows` | `dcc`, `dcc_temperature` | windows in which the output had stopped |
| `clk_out_rise_ps`, `clk_out_fall_ps` | `dcc` | slowest 20 to 80% edges at `clk_out` after the first 5 ns |
| `plate_low_v` | `dcc`, `dcc_sweep` | lowest bottom plate of the bank over the run |
| `step_max_pct`, `step_min_pct` | `dcc_sweep` | largest change of settled duty between adjacent codes, and the smallest with its sign, over the three inputs |
| `duty_58_code0_pct`, `duty_42_code63_pct` | `dcc_sweep` | settled duty at code 0 with a 58% input and at code 63 with a 42% input |
| `range_low_pct`, `range_high_pct` | `dcc_sweep` | settled duty at codes 0 and 63 less 50%, at the 50% input |
| `stopped_codes`, `settling_pct` | `dcc_sweep` | codes whose output has no settled cycle, and the largest spread of a code's settled cycles |
| `code_cold_42`, `code_cold_58` | `dcc_temperature` | codes found by the search at -40 C |
| `duty_trim_cold_42_pct`, `duty_trim_cold_58_pct` | `dcc_temperature` | trimmed duty at -40 C |
| `duty_held_hot_42_pct` and the like | `dcc_temperature` | duty at 125 C (hot) with the code found at -40 C, or at -40 C (cold) with the code reached at 125 C |
| `duty_track_hot_42_pct`, `code_track_hot_42` and the like | `dcc_temperature` | duty after the swing and its code |
| `duty_swing_pct` | `dcc_temperature` | the duty after the swing furthest from 50% over both directions and inputs |
| `track_steps_max`, `track_limited`, `track_fails` | `dcc_temperature` | most decisions taken by one tracking run, tracking runs stopped at 12 decisions, and tracking runs stopped at an end of the bank |
| `cpu_minutes` | all | ngspice's analysis time (`dcc`, `dcc_sweep`) or the processor time of its six runs (`dcc_temperature`) |

A missing or garbled record line, a missing search or sweep code, an input duty off its target, or a missing waveform file stops the script with an error and no figure. The decks have no measure that the search expects to fail, so the benches list no `may_fail`.

### Rows

| Row | Figure | Limit |
|---|---|---|
| `duty` | `dcc.duty_pct` | 48.5 to 51.5%, into 150 fF, with six mismatch samples at each corner |
| `duty_load` | `dcc.duty_pct` | 48.5 to 51.5%, at 50 fF |
| `dcc_step` | `dcc_sweep.step_max_pct` | at most 0.5% |
| `dcc_monotonic` | `dcc_sweep.step_min_pct` | at least 0 |
| `dcc_range_low` | `dcc_sweep.duty_58_code0_pct` | at most 49% |
| `dcc_range_high` | `dcc_sweep.duty_42_code63_pct` | at least 51% |
| `dcc_plates` | `dcc_sweep.plate_low_v` | at least -0.1 V |
| `duty_swing` | `dcc_temperature.duty_swing_pct` | 48.5 to 51.5% |

The rows other than `duty` run at tt, ss and ff without samples.

### Running the testbenches

The three benches are part of the sign-off run. To run them alone at every corner, with the trim search's samples, use:

    make dcc

Runs of the working tree on top of 5f94da0 (`signoff sim` of each bench at tt, ss and ff with `--samples 0`, and of `dcc` with `--samples 2` at tt), two at a time on a shared machine, took the CPU minutes below.

| Bench | tt | ss | ff |
|---|---|---|---|
| `dcc` at 150 fF | 1.40 | 1.53 | 1.63 |
| `dcc` at 50 fF | 1.44 | 1.14 | 1.78 |
| `dcc`, 2 samples at 150 fF | 1.22, 1.69 | | |
| `dcc_sweep` | 2.80 | 2.19 | 2.47 |
| `dcc_temperature` | 2.76 | 4.09 | 4.00 |

The temperature bench costs most where tracking runs to its 12 decisions (at ss all four runs do). In a run at tt with both inputs' chains side by side in each deck, it took 4.65 CPU minutes against 2.76 with one chain a deck, because a deck of two chains runs until the slower one has settled.

The scripts' tests are in `tests/cases/test_dcc.py`, `test_dcc_sweep.py` and `test_dcc_temperature.py`.

## Results

Every figure below is from the sign-off run of commit ca3b271 (`.ci/run` in a fresh clone, confined to two cores), on the schematics with their wire loads.

### Trim search

| Corner | Duty at `clk_out` after trim, 42, 50 and 58% inputs, 150 fF (%) | The same at 50 fF (%) | At the corrector's output, 150 fF (%) | Codes | `clk_out` rise and fall at 150 fF (ps) |
|---|---|---|---|---|---|
| tt | 50.40, 50.37, 50.02 | 50.30, 50.39, 49.98 | 50.04, 50.06, 49.79 | 51, 32, 13 | 60.0, 56.2 |
| ss | 50.25, 50.24, 50.29 | 50.09, 50.06, 50.04 | 50.41, 50.30, 50.34 | 50, 32, 15 | 77.1, 75.7 |
| ff | 50.15, 50.12, 49.93 | 49.92, 49.66, 49.83 | 50.11, 50.14, 49.95 | 58, 33, 9 | 47.9, 40.1 |

| Corner | `duty_pct`, 6 samples at 150 fF (%) | Codes for 50%, samples | Searches ending as `trim_fail` | Lowest plate during the searches (V) |
|---|---|---|---|---|
| tt | 49.76 to 50.81 | 30 to 33 | 0 | -0.72 |
| ss | 49.54 to 50.47 | 30 to 34 | 0 | -0.63 |
| ff | 49.54 to 50.53 | 31 to 38 | 2 (samples 3 and 4, 42% input, code 63 at 49.76 and 49.99%) | -0.77 |

The rows `duty` and `duty_load` are met in every run. Sensing at `clk_out` holds the trim at both ends of the load range: the trimmed duty at `clk_out` moves by at most 0.5% between 50 and 150 fF, while the corrector's own output differs from `clk_out` by up to 0.4%, which is the buffer's skew that the trim now takes out. At ff, in two of six samples, the 42% input needs every code and the search ends at code 63 with the comparator still low, which the logic reports as `trim_fail`, although the duty there is within the row. The range at ff covers a 42% input with only 0.68% to spare (see the sweep), so mismatch takes it away.

### Code sweep

| Corner | Largest and smallest settled step (%) | Code 0 at 58%, code 63 at 42% (%) | Range at 50% (%) | Stopped codes | Lowest plate (V) |
|---|---|---|---|---|---|
| tt | 1.46, 0.14 | 44.14, 55.06 | -13.9, +13.2 | 1 | -0.30 |
| ss | 2.58, 0.25 | 43.21, 56.14 | -15.3, +14.5 | 7 | -0.59 |
| ff | 0.79, -0.28 | 46.94, 51.68 | -10.9, +9.8 | 0 | -0.17 |

The range rows are met at every corner. The step rows and the plate row are not: with a 58% input the top codes bend and then stop the output, single settled steps at 42 and 50% reach 0.59 to 0.79%, two steps at ff are negative, and a bit cleared while c is high leaves its plate to be pushed below ground.

### Temperature

| Corner's process and supply | 42% input: trimmed at -40 C, held at 125 C, tracked (%) | 58% input: the same (%) | Back at -40 C, held and tracked, 42% and 58% (%) |
|---|---|---|---|
| tt | stopped at -40 C (code 63) | 50.15, 53.49, 50.45 | stopped, 43.78 then 50.69 |
| ss | stopped at -40 C | stopped at -40 C, 100 at 125 C, 68.17 after 12 decisions | stopped, stopped |
| ff | 50.15, 45.43, 45.89 at code 62 (`trim_fail` at code 63) | 49.93, 53.84, 52.59 at code 1 (`trim_fail` at code 0) | 51.45 then 50.67, 46.91 then 50.40 |

A code found at one end and held at the other moves the duty by 3.5 to 6.2% where the output runs, and tracking brings it back within 0.7% where the range allows. The row `duty_swing` is not met: at tt and ss stage s never trips at -40 C with a 42% input (and at ss with either input), and at ff at 125 C the bank no longer reaches either input. The causes are in the notes on the output stopped at -40 C, the trim range short at 125 C and the trim step spread by the MIM corner, and the attempts on the ramps and the plates are recorded in `doc/attempts/ramps.md` and `doc/attempts/plates.md`.

### CPU time

| Bench | tt | ss | ff |
|---|---|---|---|
| `dcc`, 6 samples | 1.22 to 1.67 | 1.09 to 1.29 | 1.40 to 1.85 |
| `dcc`, 50 fF | 1.30 | 1.06 | 1.57 |
| `dcc_sweep` | 2.54 | 2.72 | 3.25 |
| `dcc_temperature` | 2.89 | 3.75 | 3.95 |

Figures are each run's printed `cpu_minutes`, in the same two-core run: 48.9 CPU minutes for the three benches.

## Raw duty of the oscillator's output stage

The corrector's input range of 42 to 58% must hold the duty that the oscillator's output stage (`out`, the level restorer's output that feeds the corrector) gives at lock. The `vco` bench prints it as `duty_raw_pct` from its lock-point deck, in which the corrector is the oscillator's load. It is the duty over the whole periods of the run without ripple, after the first 1.5 ns, at half the supply.

| Process | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 49.13 | 48.12 | 46.73 |
| ss | 50.53 |  | 47.52 |
| ff | 47.98 |  | 46.14 |

The figures come from commit 965e17b, run one at a time with `signoff sim signoff/sscg.toml vco --corner C` for C in tt, ss and ff, and again with `--at temp=-40` and `--at temp=125` at each. The ss corner is at 125 C and ff at -40 C, so their plain runs repeat the 125 C and -40 C columns (47.52% and 47.98%). Every value lies within 42 to 58%, and the widest distance from 50% is 3.9% (ff at 125 C). The duty falls by 1.8 to 3.0% from -40 C to 125 C at every process. The corrector's reference was changed after these runs. A tt run on the changed netlist (commit 6e3c451) gave the same 48.12%, because only the corrector's input inverter loads `out`.
