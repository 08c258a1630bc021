# dumpling-spread datasheet

dumpling-spread generates the 750 MHz clock of a 1.5 Gb/s SATA-class half-rate transmitter from a 37.5 MHz reference, with a 5000 ppm triangular down-spread at 31.25 kHz. It is a third-order charge-pump PLL with a fractional-N divider in SKY130 at 1.8 V. This sheet gives the transistor-level design: the PFD and charge pump are drawn as one cell, `pfdcp`, and simulated from its extracted netlist, and every other block is its schematic with junction areas and estimated wire loads.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.8 V, plus or minus 5% |
| Temperature | -40 to 125 C |
| Reference | 37.5 MHz, CMOS levels |
| Output | 750.00 MHz in integer mode, 750 to 746.3 MHz with spread on, into 100 fF |

## Ports of the top level (`sscg`)

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V analog supply and ground |
| `ref` | input | 37.5 MHz reference, also the comparator clock of the corrector |
| `bias_en` | input | high starts the bias generator |
| `loop_en` | input | high enables the PFD and the pump; low holds both PFD flip-flops in reset and steers the pump's sources to its dump node |
| `preset` | input | high switches the filter's vcp node and C1's top plate to vmid |
| `settle` | input | high bypasses the oscillator's bias filter resistor; it must be high through bias start and preset and low before the band search |
| `b4` to `b0` | input | oscillator band code, binary |
| `p3` to `p0` | input | divider modulus minus 16, loaded by the logic on fb's rising edge |
| `t5` to `t0` | input | duty trim code, a higher code gives a higher duty; the corrector loads it on a rising edge of its output while `ref` is low |
| `side` | input | comparator threshold: high puts it at 50% of duty, low 0.7% below |
| `fb` | output | divided clock to the logic and the PFD |
| `clk_out` | output | corrected and buffered clock, for a load of 50 to 150 fF; the corrector senses its duty here |
| `cmp` | output | duty comparator, high when the output duty is above the threshold that `side` selects |
| `vctrl` | output | oscillator control voltage, for test |

The divider takes fb from its last cell's modout. A modulus loaded on an fb rising edge sets the length of the period that starts at that edge, and p may arrive up to about 3 ns after the edge.

## Blocks

| Block | File | Design |
|---|---|---|
| bias | `spice/bias.sp` | beta multiplier on res_high_po with start-up; pump reference as a fraction of vdd forced across three units of R2's resistor; vmid from a divider through a push-pull buffer |
| pfd (in `pfdcp`, drawn) | `spice/pfd.sp` | two static flip-flops, NAND reset through an inverter delay with an 8 fF MIM load, enable in the reset path |
| cp (in `pfdcp`, drawn) | `spice/cp.sp` | cascoded 50 uA sources in five 10 uA units, full replica with an amplifier on the sink gates, dump node buffered to the output, switch gates at three times the unit gate beside the switches |
| lf | `spice/lf.sp` | C1 60 pF, R2 13.5 kOhm, C2 1.5 pF, R3 10 kOhm, C3 0.7 pF plus the oscillator's input; transmission-gate preset switches |
| vco | `spice/vco.sp` | three inverters at L = 0.3 um on a shared starved ground decoupled to vdd, fixed current from a low-passed, degenerated mirror of the bias's current plus a temperature-compensating VGS-over-resistor share, a degenerated V-to-I share, 5-bit binary MIM bank on each stage with cleared plates parked at vmid, level restorer |
| mmd | `spice/div23_tspc.sp`, `spice/div23_cmos.sp`, `spice/mmd.sp` | one TSPC 2/3 cell and three static CMOS 2/3 cells, modulus 16 to 31 |
| dcc | `spice/dcc.sp` | two starved ramps set and reset a latch; the falling edge's ramp carries a 6-bit binary MIM bank; RC sense in three sections, equalised after each decision, and StrongARM comparator against a half-supply divider |
| outbuf | `spice/outbuf.sp` | two tapered inverters |

## Logic

The logic (`sscg_logic` in `rtl/`) is synthesisable SystemVerilog in two clock domains. The reference domain, clocked by `ref_in`, holds the register block, the start-up sequencer, the band search, lock detection and the duty trim search and tracking. The divider domain, clocked by `fb`, holds the triangle profile, the MASH 1-1-1 and the modulus register `p`, which is loaded on each rising edge of fb. A free-running Gray count of fb edges is sampled in the reference domain for the band search and lock detection, and the spread and hold enables cross into the divider domain through two-stage synchronisers. Reset is asynchronous and is released on the second clock edge in each domain, so every output is known after reset with no clock running.

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref_in` | input | 1 | 37.5 MHz reference, the reference domain's clock |
| `fb` | input | 1 | divider output, the divider domain's clock |
| `reset` | input | 1 | asynchronous reset, active high |
| `cmp` | input | 1 | duty comparator, high when the output duty is above the threshold that `trim_side` selects |
| `address` | input | 3 | register address |
| `write_enable` | input | 1 | writes `write_data` to `address` on the next `ref_in` rising edge |
| `write_data` | input | 16 | register write data |
| `read_data` | output | 16 | contents of the register at `address`, combinational |
| `bias_en` | output | 1 | starts the bias generator |
| `settle` | output | 1 | bypasses the oscillator's bias filter |
| `preset` | output | 1 | holds vctrl and C1 at vmid |
| `loop_en` | output | 1 | enables the PFD and the pump |
| `band` | output | 5 | oscillator band code |
| `p` | output | 4 | modulus minus 16 |
| `trim` | output | 6 | duty trim code |
| `trim_side` | output | 1 | the corrector's comparator threshold, high for the upper one |
| `locked`, `ready`, `cal_fail`, `trim_fail` | output | 1 each | status, as in the status register |

Every control output is registered, so it changes only just after a rising edge of its clock.

### Start-up sequence

Out of reset the sequencer starts on its own, because the enable bit resets to 1. Its states and the controls that it drives are listed below, with their lengths in reference cycles.

| State | Length | `bias_en` | `settle` | `preset` | `loop_en` | Next |
|---|---|---|---|---|---|---|
| idle | while disabled | 0 | 1 | 1 | 0 | bias |
| bias | 32 | 1 | 1 | 1 | 0 | preset |
| preset | 64 | 1 | 1 | 1 | 0 | band search, or lock detection with the band override |
| band search | 434 | 1 | 0 | 1 | 0 | lock detection, or failed |
| lock detection | up to 512 | 1 | 0 | 0 | 1 | duty trim or ready; preset again on a timeout |
| duty trim | 226 | 1 | 0 | 0 | 1 | ready |
| ready, tracking the duty | | 1 | 0 | 0 | 1 | preset on loss of lock |
| failed | until restart | 1 | 0 | 1 | 0 | |

`settle` is high from reset through bias and preset and falls as the band search begins, so the oscillator's bias filter is bypassed until the search. It is raised again whenever the sequencer returns to preset.

The band search runs five binary steps from code 16, each with 8 cycles for the ring to settle and 64 cycles of counting fb against the reference with the modulus at 20. A count of 64 or more keeps the bit under trial, because a higher code is a slower ring. A sixth count is then made on the chosen code, and `cal_fail` is set if code 0 counts fewer than 62 edges or code 31 more than 66. Two further cycles pass as the search starts and reports its result.

Lock detection counts fb edges in windows of 32 reference cycles and sums the count errors of the last four windows. `locked` is asserted when that sum is within 1 and dropped when it reaches 2, which sends the sequencer back to preset and adds one to the loss-of-lock count. With no lock 512 cycles after the loop closes, the sequencer returns to preset and searches again. After the second such restart it sets `cal_fail` and parks the loop open, with `preset` high and `loop_en` low. The spread profile runs only while `locked` is high and the spread enable bit is set, unless the profile is held (see the profile register).

The duty trim search runs six binary steps from code 32, each 32 cycles long, then checks the final code for 32 more cycles, with two cycles more to start and report. A high `cmp` at the end of a step clears the bit under trial. `trim_fail` is set if the code ends at 63 with `cmp` still low or at 0 with `cmp` still high, and `ready` then stays low while `locked` stays high.

The search only sets the starting code. The oscillator's raw duty falls by about 2% from -40 to 125 C, and the load and supply drift as well, so in ready the comparator is still read every 32 cycles and the code follows the drift one step at a time. This tracking runs while the duty trim enable and tracking bits are both set and `trim_fail` is low.

The comparator has two thresholds, selected by the `trim_side` output: 50% of duty while it is high and 0.7% below it while it is low, a band about twice the corrector's mean code step. `trim_side` is high through the whole search, so the search ends on the highest code whose duty is below 50%, inside the band. The logic testbench models the band as 0.35% either side of 50%, which moves the band but not the rule. In ready it changes just after each decision, so every decision sees one threshold over its whole 32-cycle window. A decision on the upper threshold with `cmp` high is a vote down, and one on the lower threshold with `cmp` low is a vote up. A decision on the upper threshold with `cmp` low ends a run of votes down, and one on the lower threshold with `cmp` high ends a run of votes up. The code falls or rises by one after four like votes in a row, and the count then starts again from zero. A duty inside the band gives no vote, so a steady input holds one code, and a centred input no longer alternates between two adjacent codes (design review R27). Votes of one kind come at most every other decision, so two moves are at least 224 cycles (6.0 us) apart. A single wrong decision, or one taken while the sensed duty still settles from the last move, can't move the code on its own, and the code can still follow one step (about 0.27% of duty) every 256 cycles (6.8 us), far faster than any thermal drift.

If the votes call for a code above 63 or below 0, the code stays at that end, `trim_fail` is set and `ready` falls, as after a failed search, while `locked` stays high and tracking stops. Tracking also stops, holding the code, whenever the sequencer leaves ready, and every new lock runs the whole search again from code 32. `trim_fail` is cleared by a restart or by the next lock, so you clear a tracking failure with a restart. If you clear the tracking bit, the code holds, and if you set it again, tracking resumes from the held code on the upper threshold with no votes counted. Note that enabling the duty trim while ready, after a lock reached with it disabled, switches `trim` from the override value to the search result register in one step, and tracking then starts from that code.

### Registers

| Address | Register | Bits | Field | Reset | Access |
|---|---|---|---|---|---|
| 0 | control | 0 | enable | 1 | read and write |
| | | 1 | spread enable | 1 | read and write |
| | | 2 | restart, a one-cycle pulse | 0 | write, reads 0 |
| | | 3 | duty trim enable | 1 | read and write |
| | | 4 | band override enable | 0 | read and write |
| | | 5 | closed start | 0 | read and write |
| | | 6 | duty trim tracking enable | 1 | read and write |
| 1 | status | 0 | locked | 0 | read only |
| | | 1 | ready | 0 | read only |
| | | 2 | cal_fail | 0 | read only |
| | | 3 | trim_fail | 0 | read only |
| | | 7:4 | loss-of-lock count, saturating at 15 | 0 | read only |
| | | 11:8 | sequencer state (0 idle, 1 bias, 2 preset, 3 band search, 4 lock detection, 5 duty trim, 6 ready, 7 failed) | 0 | read only |
| 2 | band | 4:0 | override value | 16 | read and write |
| | | 12:8 | search result | 16 | read only |
| 3 | trim | 5:0 | override value | 32 | read and write |
| | | 13:8 | search result, then the tracked code | 32 | read only |
| 4 | profile | 9:0 | held count, 0 to 600 (a larger value acts as 600) | 0 | read and write |
| | | 15 | hold enable | 0 | read and write |

Writes are taken from the third reference edge after reset falls. A restart clears `cal_fail`, `trim_fail` and the loss-of-lock count and begins the bias state again. With the band override enabled, the search is skipped and `band` is the override value. If the closed start bit is also set, a restart goes straight to lock detection with the loop closed, which is how a loop deck is started in lock. With the duty trim disabled, `trim` is the override value.

The profile register sets a fixed fraction for characterisation. While the hold is enabled and the loop is closed (lock detection, duty trim and ready), the modulator runs fractional with the triangle held at the held count, whatever the spread enable. The mean modulus is then 19 + (2^24 - 1 - 2771 × count) / 2^24, which is 19.9009 at a count of 600, the bottom of the spread. The hold reaches `p` on the third fb edge after the register takes the write. The band search always counts at a modulus of 20, and clearing the hold gives the spread setting back.

### Results

The logic bench runs the RTL in Icarus through cocotb and closes its loops around the model's event-driven loop plant, with the corner parameters committed by the model bench. It simulates no transistor, so its figures are the model's. The table gives the run `signoff sim signoff/sscg.toml logic` on the working tree on top of commit ede35ab, with that commit's tt, ss and ff parameter files. Cycles are reference cycles from reset. The duty cases drive `cmp` from a model of the corrector and its comparator, in which each code adds 0.27% of duty and the sensed duty lags by 6 cycles. The best code is the one whose duty is nearest to half. Every case but the cold starts and the start at 0 V holds the ring's settling after `settle` falls out, because they place the bank at a set offset from the target.

| Case | Set-up | Result |
|---|---|---|
| Reset with no clock | every input low, reset raised once | 0 unknown output bits |
| Cold start, tt | tt parameters | band 11, locked at cycle 663, ready at 889, held lock through a whole spread triangle (1300 cycles), mean modulus 19.9508 |
| Cold start, ss | ss parameters | band 4, locked at cycle 663, ready at 889, held lock for 300 cycles |
| Cold start, ff | ff parameters | band 21, locked at cycle 663, ready at 889, held lock for 300 cycles |
| Band at the fast end | code 0 0.5% slow at vmid | band 0, locked at cycle 663 |
| Band at the slow end | code 31 1% fast at vmid | band 31, locked at cycle 663 |
| Bank out of reach | 3% and 8% slow, 3% and 8% fast at the end of the control range | `cal_fail` at cycle 533, never locked, parked open |
| Parked at a rail | band 11 overridden, 2% slow at 1.25 V or 2% fast at 0.45 V | three attempts, `cal_fail` at cycle 1768, never locked |
| Loss of lock | ring slowed by 14% once ready | lost at cycle 951, ready again at 1805 on band 4, one loss counted, trim code held from the loss to the next search |
| Filter at 0 V | tt parameters | band 11, as from vmid |
| Duty trim | input duty 42% and 58% | code 61 (49.83%) and code 2 (49.90%) |
| Stuck comparator | `cmp` held low and high | `trim_fail` at code 63 and code 0, still locked |
| Registers | reset values, writes, disable and restart | as in the register table |
| Tracking a drift | input duty from 47% to 46% over 7500 cycles (200 us) after the search | code 43 to 46 in 61 moves of one code, at least 128 cycles apart, never more than one code from the best; the trim register shows the port's code |
| Steady input | input duty 45.5% for 3000 cycles in ready | code 48 from the search, then only codes 48 and 49 |
| Drift past the top | input duty from 42.5% to 40.5% over 1500 cycles | code 59 to 63 one code at a time, `trim_fail` at cycle 1162 with the best code above 63, code 63 held, `ready` low, still locked |
| Drift past the bottom | input duty from 57.5% to 59.5% over 1500 cycles | code 4 to 0, `trim_fail` at cycle 1418, code 0 held, `ready` low, still locked |
| Tracking off | tracking bit cleared, input duty from 47% to 45% over 1000 cycles, then the bit set again | code held at 43 with the best code at 50.5, `ready` held; then code 50 in 11 moves |
| Held profile | closed start on band 11 with spread on, hold at count 600, then 137, then cleared | mean modulus 19.8984 and 19.9746 over 512 fb edges (19.9009 and 19.9774 expected), lock held, the triangle's mean 19.9500 again once cleared |

The bench ran 24 cases with no failure in 1.33 CPU minutes. With the planted fault that leaves out the sixth count, 7 cases fail: the four banks out of reach give no `cal_fail` by cycle 535, and the cold starts see a search of 362 cycles. With the planted fault that tracks with no hysteresis, the five tracking cases fail, each on two moves of the code 32 cycles apart.

The search stops where the bank crosses the target, and a bank's steps reach 5% at vmid, so the chosen band may run up to a step fast.

### Simulation views

`make rtl` builds `build/rtl/sscg_logic.vvp` from `benches/cosim/sscg_logic_cosim.sv` for ngspice's d_cosim on Icarus. The wrapper has one input vector and one output vector, each most significant bit first.

| Vector | Bits, in order |
|---|---|
| input | `ref_in`, `fb`, `reset`, `cmp`, `closed`, `spread`, `step`, start band `b4` to `b0`, held count `h9` to `h0` |
| output | `bias_en`, `settle`, `preset`, `loop_en`, `band`, `p`, `trim`, `locked`, `ready`, `cal_fail`, `trim_fail`, `bias_off` (the inverse of `bias_en`), `trim_side` |

After reset the wrapper writes the start band and then the control register. With `closed` high the sequencer restarts into lock detection on the start band with the duty trim and its tracking off, and the controls change on the sixth reference edge after reset falls. Until then the output vector holds the deck's start levels (bias on, `settle`, `preset` and `loop_en` low, the start band), so that a loop deck can start with its filter at a chosen level. With `closed` low the logic starts cold, with the control bits as from reset but for spread, and its outputs pass from reset on. A rise of `step` writes the held count with the hold enabled to the profile register on the next reference edge. Every change of the logic's own outputs is logged to `logic.log`, and every loaded modulus to `modulus.log`.

Every d_cosim output is 0 at the operating point, so a deck that must start with the bias running drives `bias_en` from `bias_off` through a kit inverter. You must raise reset after time zero, because some flip-flops miss a reset that is already high when the run starts. `benches/cosim/logic_smoke.sp` shows a closed start and a held profile in ngspice. `make lint` runs Verilator's lint and a Yosys synthesis of `sscg_logic`.

## Performance

The figures below are from the sign-off run of commit 58c7296, on the schematic before the PFD and pump were drawn. The README's table gives the present figures from the run of commit 7858d1c, with the PFD and pump extracted. Oscillator rows come from the `vco` bench, loop rows from the `loop` bench's settling run (lock error, with the whole logic in d_cosim) and its check run on transistors (jitter, power), and model rows from the `model` bench, which measures the blocks on transistors at the corner and runs the phase-domain model on them. Random jitter is an estimate from device noise and the impulse sensitivity, its reference path the sum of every gate stage on the reference and fb edges, each at its switching point over its own slew.

| Parameter | tt | ss | ff | Specification |
|---|---|---|---|---|
| Band coverage (MHz) | 480 to 1065 | 406 to 917 | 585 to 1237 | 600 to 900 at every corner |
| Least band overlap (%) | 17.2 | 15.6 | 16.8 | at least 3 |
| Oscillator gain at lock (MHz/V) | 225 | 195 | 242 |  |
| Oscillator supply sensitivity at lock (MHz/V) | 173 | 225 | 157 |  |
| Spur from 10 mV supply ripple at 37.5 MHz (dBc) | -37.4 | -37.7 | -41.2 |  |
| Oscillator error when the band search starts (%) | 0.0016 | 0.0020 | 0.0027 |  |
| Lock error (ps) | 45.2 | 69.2 | 25.2 | at most 100 |
| Deterministic jitter in lock (ps pp) | 1.91 | 2.78 | 2.34 | at most 25 |
| Random jitter, 10 kHz to 18.75 MHz (ps rms, estimate) | 8.88 | 8.96 | 9.36 | at most 15 |
| Peak reduction at 100 kHz RBW (dB) | 13.68 | 13.66 | 13.76 | at least 12 |
| Spread depth (ppm) | 4977 | 4990 | 4970 | 4950 to 5000 |
| Modulation rate (kHz) | 31.25 | 31.25 | 31.25 | 30 to 33 |
| Lock time from reset (us) | 17.68 | 17.68 | 17.68 | at most 30 |
| Crossover (MHz) | 1.16 | 0.94 | 1.32 |  |
| Closed-loop bandwidth (MHz) | 2.28 | 1.84 | 2.55 | under 3.75 |
| V-to-I pole at lock (MHz) | 7.9 | 4.2 | 12.0 |  |
| Phase margin (degrees) | 51.4 | 47.5 | 53.3 |  |
| Analog power in lock (mW) | 3.67 | 3.30 | 4.13 | at most 18 at tt |
| Pump current at lock (uA) | 49.5 | 40.0 | 61.3 |  |
| Pump up/down mismatch at lock (%) | 0.13 | 0.38 | -0.17 | under 3 |

The random jitter misses its 15 ps row at ss, 1.71 V and -40 C (21.89 ps from the `model` bench in the crossing run of commit a67dfc8, extracted pfdcp), and at ff, 1.89 V and -40 C with high resistors and capacitors (24.55 ps); it stands as unmet (`crossing_jitter_decoupling` in `signoff/pending`).

With spread on, the `model` bench also prints `rj_spread_ps`, the integrated jitter from 10 kHz to 18.75 MHz with the modulator's quantisation through the loop and the pump's measured charge against phase error, less the ideal triangle, and the device sources in power beside it. In the sign-off run of commit a67dfc8, with the PFD and pump extracted and the pump's gates cross-coupled, it is 27.2, 17.7 and 42.4 ps at tt, ss and ff, against the project's own 15 ps row (`rj_spread`, in `signoff/pending`). The present loop's closed-loop bandwidth of 1.8 to 2.5 MHz passes too much of the modulator's shaped noise. The method and the loop variants run in the model are in "Jitter with spread on: loop study".

### Duty cycle at `clk_out`

The corrector senses the duty at `clk_out`, so the figures hold for any load from 50 to 150 fF. They are from the sign-off run of commit cdcac10 on the schematics (`dcc`, `dcc_sweep`, `dcc_temperature`, `dcc_clock`, `dcc_code_change` and `dcc_ripple` benches), with the corrector driven through a copy of the oscillator's output stage.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Duty after trim, inputs of 42 and 58%, 150 fF, 6 samples (%) | 50.37 to 51.05 | 50.10 to 50.91 | 48.38 to 50.67 | 48.5 to 51.5 |
| Duty after trim, inputs of 42 and 58%, 50 fF, corner run (%) | 50.34 | 50.23 | 50.06 | 48.5 to 51.5 |
| `clk_out` rise and fall, 20 to 80%, at 150 fF, 6 samples (ps) | 64.8 to 65.2, 58.5 to 59.8 | 85.7 to 86.4, 81.3 to 82.8 | 50.4 to 51.1, 41.9 to 42.5 |  |
| `clk_out` rise and fall, 20 to 80%, at 50 fF, corner run (ps) | 40.9, 38.0 | 53.8, 48.9 | 34.3, 32.4 |  |
| Duty at code 0 with a 58% input and at code 63 with a 42% input (%) | 47.06, 52.36 | 47.10, 52.83 | 46.76, 51.04 | at most 49, at least 51 |
| Largest settled step between adjacent codes (%) | 0.69 | 1.49 | 0.85 | at most 0.5 |
| Smallest settled step between adjacent codes (%) | 0.14 | -1.04 | -0.05 | at least 0 |
| Duty after a swing between -40 and 125 C with tracking (%) | 50.74 | 66.41 | 50.32 | 48.5 to 51.5 |
| Missed output cycles at codes 0, 32 and 63, -40 / 125 C | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| Largest edge displacement across a code change (ps) | 3.40 | 3.59 | 15.06 | at most 5 |
| Spur at `clk_out` from 10 mV of supply ripple at 37.5 MHz (dBc) | -41.5 | -39.8 | -44.7 | at most -35 |
| Lowest node of the corrector over the code sweep (V) | -0.34 | -0.27 | -0.40 | at least -0.1 |

Note that the rebuilt corrector does not yet meet every duty row. At ff, in two of six mismatch samples, a 42% input needs more than the whole code range, so the search ends at code 63 as `trim_fail`, and in one of them the duty (48.38%) misses its limit. At ss, a 58% input trimmed at -40 C ends at code 0 with the output at 66%, because at ss and -40 C the correction reverses at the lowest codes. The code sweep's largest step, its monotonicity, the corrector's lowest node and one phase of a code change at ff miss as well. The oscillator's own output stage gives 46.1 to 50.5% over the corners and the temperature range (`doc/dcc.md`), well inside the 42 to 58% that the rows use. These items are on the pending list, and the corrector's page `doc/dcc.md` describes the corrector and its benches.

## Layout and logic implementation

| Item | Figure | Run |
|---|---|---|
| `pfdcp` area | 9913 um2 (77.3 x 128.2 um) | `signoff run signoff/pfdcp.toml`, `.ci/run` on commit 7858d1c |
| `pfdcp` DRC, KLayout deck and Magic's full rules | no violation | same |
| `pfdcp` LVS, Magic and netgen | 148 devices and 7 ports match | same |
| `pfdcp` wiring capacitance | 1254 fF | same |
| Logic cells on sky130hd | 2078 | `flow` bench, OpenROAD, in the sign-off run of commit fed24ad |
| Logic cell area (um2) | 21448, on a die of 258.8 x 258.8 um | same `flow` run |
| Worst setup and hold slack, slow and fast corners, 5% derate (ns) | 0.332 and 0.124 | same `flow` run |
| Logic power at the typical corner (mW) | 1.87, at 0.5 transitions a cycle on every net | same `flow` run |

The layout page `doc/layout.md`, the flow page `doc/flow.md` and the pump page `doc/pump.md` give the details.

![pfdcp layout](img/pfdcp_layout.png)

![Tuning curves at tt](img/tuning_tt.png)
