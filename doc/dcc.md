# Duty-cycle corrector and its testbenches

The corrector (`spice/dcc.sp`) shifts the edges of the oscillator's clock on their way to the output buffer; it never rebuilds them. Two current-starved stages sit in the clock path. In the first, the node a1 falls on a starved ramp after the input falls, which delays the output's falling edge; in the second, a2 falls on a starved ramp after the input rises, which delays the output's rising edge. Each ramp falls from the local supply until the PMOS of the inverter that follows turns on. The code moves starving current from one ramp to the other, so a higher code makes the first ramp slower and the second faster, and raises the duty. Both stages always carry a fixed share of current that the code never switches off, so both edges always propagate.

## Corrector

| Part | Design |
|---|---|
| Ramps | NMOS-starved inverters into 18 fF MIM capacitors (about 32 fF with the devices), 6 um PMOS pull-ups |
| Starving currents | two NMOS diodes, each fed by 63 fixed units and by the code's share of 63 switched unit pairs, copied 1:1 into the ramps' starving devices |
| Current DAC | three binary bits (1, 2, 4 units) and seven unary segments of 8 units; every unit is a PMOS on the gate line gp with a source switch and an NMOS that empties the source while the unit is off; each code unit is a pair, one unit into each diode |
| Unit current | set by a switched-capacitor reference clocked by the input: a capacitor of two ramp-capacitor cells is emptied and filled from r once a period, and an amplifier sets gp so that 13 units supply C vref f |
| vref | the source-gate voltage of a PMOS diode at 10 uA, about the swing of a ramp below the local supply |
| Code register | ten static flip-flops holding the decoded code, clocked as the output rises and loading only while `clk` is low |
| Local supply | about 30 Ohm from vdd and 400 pF of NMOS gate capacitance (`vloc`), for the corrector and the output buffer |
| Sense path | from `sns`, tied to `clk_out` at the top, through three RC sections (24 kOhm and 160 fF, 24 kOhm and 40 fF, 48 kOhm into the comparator's gate) |
| Window reference | 48 kOhm from each rail of vloc with two 670 Ohm resistors between them, so the threshold sits at half the supply or 0.7% below it, chosen by `side` |
| Equaliser | transmission gates join each sense node to its twin once the comparator has decided |
| Comparator | StrongARM on `clk`, input pair 4 um by 2 um, set-reset output latch on vdd |

A ramp's delay is C (vloc - vtrip) / I. With I = C vref f from the reference, and the ramp capacitors and the switched capacitor drawn from the same MIM cell, one code is a near-constant fraction of the period as long as the ramp's swing tracks vref. The swing is set by the PMOS threshold, so vref is a PMOS source-gate voltage rather than a fraction of the supply. In scratch runs of the corrector chain (attempts on the corrector stage, netlist 10) the range from code 0 to 63 was 20.5, 21.0, 19.5 and 19.6% of the period at tt, ss, ff and ff at 125 C, within 4% of its mean, and 27.5% at ss and -40 C, where the ramp's swing exceeds vref by more than elsewhere.

The register loads the decoded code on the rising edge of `out`, when the second ramp has ended and the first starts only at the next fall of the input, at least 0.42 of a period later. The logic changes the code just after the reference rises, and the register loads only while `clk` is low, so it never samples a code that is still changing. Every switch of the DAC then moves on the same edge, and a unit that stops leaves no charge on its source to finish in the old ramp.

The duty is sensed at `clk_out`, the serialiser's pin, after the output buffer, so the buffer's skew and the pin's load are inside the loop that the trim closes (design review, R19). The pin may carry 50 to 150 fF. The output buffer runs from the corrector's local supply, and the sensing reference is half of that supply, so the supply's drop through the filter does not move the trim point. The comparator decides on the rising edge of `clk`; once one of its latch nodes has fallen, the equaliser shorts the sense path to the reference path until `clk` falls, so each decision starts from zero with no memory of the previous code.

The logic's search uses the upper threshold (`side` high), so it ends on the highest code whose duty is below 50%, about half a step under it. In ready, the logic alternates `side` at each decision: a duty above the upper threshold votes down, one below the lower threshold votes up, and one between them gives no vote, so an input inside the band holds its code, and four like votes move it by one (datasheet, Logic). With the band centred on half, the search ended half a step above half and, with the sense path's own offset of about +0.5% and mismatch, at 51.7% in one sample at tt, so the upper threshold was moved to half.

## Testbenches

Six testbenches judge the corrector in the sign-off run. Each drives one copy of the same chain, from a source shaped like the ring's node n1 through a copy of the oscillator's output stage (the level restorer, XML1 to XML6 with its wire loads, and the first divider cell's clock gates as a 4 fF MIM capacitor) to the corrector, the output buffer on the corrector's local supply, and a kit MIM capacitor at `clk_out`. The bias generator is its schematic. The trim code and `side` reach the corrector through a `sky130_fd_sc_hd__buf_2` and an `inv_1` each, because a step from an ideal source on an inverter's input pushes its output below ground, and the comparator clock through a `buf_2`.

Every deck starts the corrector's reference near its running levels (`r` at 0.8 V, `q` at 1.2 V) and reads nothing until it has settled: it waits one reference period at a time, at most twelve times, until the units' gate drive (vloc less gp) moves by under 1 mV over 20 ns, and the script fails if it never does. The n1 source is set from a calibration run so that the restorer's output has the wanted duty, as before (42 and 58% unless stated).

| Testbench | What it runs | Figures and rows |
|---|---|---|
| `dcc` | the logic's search with `side` high, one reference period a step, at 42 and 58% inputs, into 150 fF with six mismatch samples at each corner and into 50 fF at each corner | `duty_pct` (row `duty`, and `duty_load` at 50 fF), trimmed duty and code per input, `trim_fails` |
| `dcc_sweep` | every code held three cycles at 42, 50 and 58% inputs, each loaded as out rises, the duty read from the pin's edges in the second and third cycles; every node of the corrector saved | `step_max_pct` (`dcc_step`), `step_min_pct` (`dcc_monotonic`), `duty_58_code0_pct` (`dcc_range_low`), `duty_42_code63_pct` (`dcc_range_high`), `node_low_v` (`dcc_node_low`) |
| `dcc_temperature` | the search at -40 C, then the code held at 125 C and tracked by the logic's vote rule with `side` alternating, then held and tracked back at -40 C, at 42 and 58% inputs | `duty_swing_pct` (`duty_swing`), the worse of the two codes where tracking steps between them for good |
| `dcc_clock` | codes 0, 32 and 63 at 42 and 58% inputs, with the row run at -40 and 125 C at each corner | `missed_cycles` (`dcc_clock`): input cycles without exactly one full-swing output cycle |
| `dcc_code_change` | code changes between 15 and 16, 31 and 32, 47 and 48, both ways, at 16 phases of the clock, the comparator clock rising 0.7 ns before each change as the reference does | `displacement_ps` (`dcc_code_change`): largest displacement of either edge beyond the settled edges of the two codes |
| `dcc_ripple` | a clean chain and one with 10 mV of supply ripple at 37.5 MHz on vdd, side by side | `spur_dbc` (`dcc_ripple_spur`), and each edge's sensitivity in ps/mV |

The rows other than `duty` run at tt, ss and ff without samples, and `dcc_clock` at both temperature ends of each. The scripts' tests are in `tests/cases/test_dcc*.py`. To run the six benches alone at every corner, with the trim search's samples, use:

    make dcc

## Results

The figures below come from the whole sign-off run of commit cdcac10 (`.ci/run` in a fresh clone on all eight cores). Each is the bench's figure at the corner; `dcc_clock` gives -40 C and 125 C at each corner's process and supply.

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

The rows `duty` (at ff), `dcc_step`, `dcc_monotonic` (at ss and ff), `dcc_node_low`, `duty_swing` (at ss) and `dcc_code_change` (at ff) miss and stand in `signoff/pending`, with the range at ss and -40 C (`dcc_fraction_ss_cold`). The attempts on the stage are in "Attempts on the corrector stage".

## Raw duty of the oscillator's output stage

The corrector's input range of 42 to 58% must hold the duty that the oscillator's output stage (`out`, the level restorer's output that feeds the corrector) gives at lock. The `vco` bench prints it as `duty_raw_pct` from its lock-point deck, in which the corrector is the oscillator's load. It is the duty over the whole periods of the run without ripple, after the first 1.5 ns, at half the supply.

| Process | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 49.13 | 48.12 | 46.73 |
| ss | 50.53 |  | 47.52 |
| ff | 47.98 |  | 46.14 |

The figures come from commit 965e17b, run one at a time with `signoff sim signoff/sscg.toml vco --corner C` for C in tt, ss and ff, and again with `--at temp=-40` and `--at temp=125` at each. The ss corner is at 125 C and ff at -40 C, so their plain runs repeat the 125 C and -40 C columns (47.52% and 47.98%). Every value lies within 42 to 58%, and the widest distance from 50% is 3.9% (ff at 125 C). The duty falls by 1.8 to 3.0% from -40 C to 125 C at every process. The corrector's reference was changed after these runs. A tt run on the changed netlist (commit 6e3c451) gave the same 48.12%, because only the corrector's input inverter loads `out`.
