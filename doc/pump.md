# Pump testbench and reference spur

The reference spur is judged by the `pump` testbench: the PFD and charge pump drive the loop filter at the lock voltage in integer mode with no trim, and the control voltage's ripple at the reference rate and its harmonics is turned into a sideband level with the largest gain that the oscillator shows. The row `ref_spur` (at most -35 dBc at tt, ss and ff, with six mismatch samples at each) is judged in both configurations: `signoff/sscg.toml`, where pfdcp is one cell of the loop, and `signoff/pfdcp.toml`, where it is the only cell.

## Testbench

The testbench is a plain ngspice deck, `benches/pump.sp`, with the script `benches/pump_post.py` run after it. The deck includes the bias generator and the loop filter as schematics itself, because pfdcp is the only cell of `signoff/pfdcp.toml`. In `signoff/sscg.toml` both are cells, and signoff replaces the deck's copies with its own.

| Block | Netlist | Connections |
|---|---|---|
| Bias generator | schematic | enabled; icp into pfdcp's iref as in the top level; ivco and idcc into PMOS diodes |
| PFD and pump (`pfdcp`) | as the configuration gives it: schematic, or extracted from the drawing | ref and fb from `sky130_fd_sc_hd__buf_2` kit buffers driven by 100 ps edges; loop enable through a kit buffer |
| Loop filter | schematic | preset low through a kit buffer; vmid from the bias; the pump current read by a 0 V source in series |
| Oscillator control input | 5 x 5 um MIM capacitor | about 50 fF, where the model bench measures 51, 57 and 50 fF at tt, ss and ff |

The filter starts at 0.83 V, the lock voltage at tt. The model bench puts the lock voltage between 0.67 and 0.88 V at tt, ss and ff, well inside the pump's range, so the one level serves every corner. The loop enable rises 1 ns into the run, so that both flip-flops start cleared.

### Finding the lock phase

A locked loop sits at the fb phase where the pump's net charge per reference cycle is zero. The deck finds that phase in one transient of five reference cycles (133 ns), paused twice:

| Cycles | fb against ref | What is measured |
|---|---|---|
| 1 | aligned | net charge q0; fb is then moved by -q0 / 50 uA |
| 2 | first step | net charge q1; a secant step on q0 and q1 gives the lock phase, limited to 11 ns either way |
| 3 | lock phase | settling of the ripple |
| 4 and 5 | lock phase | vctrl written for the script; net charge over the two cycles |

One transient holds all three steps because the operating point of the extracted cell takes about as long as a whole cycle. The time step is at most 500 ps, with the trapezoidal method. The charge tolerance is 1e-17 C, because ngspice's default of 10 fC lets the step hide a net charge of a few femtocoulombs a cycle.

### The spur

The script reads vctrl over the last two reference cycles. It removes a straight line through the change of the cycle mean from the first cycle to the second, which a periodic ripple does not move, and projects the rest onto the first ten harmonics of 37.5 MHz. Each harmonic n of peak amplitude V_n gives a narrow-band FM sideband of 20 log10(K V_n / (2 n f_ref)), and `ref_spur_dbc` is the largest of them. A missing or garbled record, fewer than two cycles, a ripple below 1 nV or a deck log without exactly one locked net charge stops the script with an error and no figure.

K is 400 MHz/V, the largest local gain that the `vco` testbench finds at any corner, rounded up. The `vco` testbench prints that gain as `kvco_max_mhz_per_v`: it takes the band whose frequency rises most from 0.45 to 1.25 V and measures its frequency in 0.1 V steps from 0.65 to 1.25 V. The row `vco_gain_max` holds it under 400 MHz/V, so the spur's gain stays an upper bound.

| Corner | Steepest band | Largest local gain (MHz/V) | Between (V) |
|---|---|---|---|
| tt | code 0 | 275.0 | 0.95 and 1.05 |
| ss | code 0 | 210.1 | 0.75 and 0.85 |
| ff | code 0 | 349.9 | 0.95 and 1.05 |

These are from `signoff sim signoff/sscg.toml vco --corner CORNER --samples 0` at each corner, schematic, with the testbench as committed in 538c593. The new step is one deck of seven points, which took 0.28 CPU minutes at tt, timed alone on a loaded machine.

### Printed figures

| Figure | From | Meaning |
|---|---|---|
| `ref_spur_dbc` | script | largest sideband, dBc |
| `kvco_used_mhz_per_v` | script | the gain K |
| `ripple_1_uv` to `ripple_3_uv` | script | peak ripple at 1 to 3 times the reference, uV |
| `net_charge_fc` | script | net charge per cycle over the recorded cycles, fC |
| `zero_error_charge_fc` | script | net charge of cycle 1, with fb aligned to ref, fC |
| `lock_phase_ps` | script | fb's lag behind ref where the net charge a cycle is zero, ps |
| `charge_aligned`, `charge_step` | deck | net charge of cycles 1 and 2, C |
| `step_ps` | deck | fb's lag behind ref in cycle 2, ps |
| `charge_locked` | deck | net charge over cycles 4 and 5, C |
| `skew_ps` | deck | fb's lag behind ref in cycles 3 to 5, ps |

The script finds `lock_phase_ps` from cycle 2 and cycles 4 and 5, whose charges are both settled: the phase where the line through their charges crosses zero. Where the two phases lie within 10 ps of each other, or the line's slope is not between 20 and 100 uA, it steps from cycles 4 and 5 on the nominal 50 uA instead. The deck's own secant uses cycle 1, which still carries the start and differs from a settled aligned cycle by up to 0.5 fC, so at ss and -40 C it overshot to -63 ps and left -1.7 fC a cycle in the locked cycles. A positive `lock_phase_ps` means that fb is late.

The script also prints all ten ripple amplitudes and the drift it removed on its log.

## Results

Every figure below is from `signoff sim CONFIG pump --corner tt,ss,ff -j 2`, with `--samples 0` for the corner runs and six samples for the mismatch rows.

- Schematic: `signoff/sscg.toml` with `--schematic`, at commit 180879a.
- Extracted in `signoff/sscg.toml`: the drawing that `make layout` writes at commit f03c57a, with the pfdcp cell's `layout` key added in a scratch copy of the project, as the configuration holds it from 3511010. pfdcp is simulated as Magic extracts it, the bias and filter as schematics.
- Extracted in `signoff/pfdcp.toml`: at commit 33fa78e, the drawing as in the previous runs.

| Corner | Schematic | Schematic, 6 samples | Extracted in `sscg.toml` | 6 samples | Extracted in `pfdcp.toml` | 6 samples |
|---|---|---|---|---|---|---|
| tt | -96.3 | -98.4 to -85.4 | -78.0 | -80.3 to -75.3 | -77.9 | -80.3 to -75.2 |
| ss | -100.1 | -114.3 to -81.6 | -73.9 | -76.4 to -71.8 | -74.0 | -76.4 to -71.8 |
| ff | -88.8 | -91.9 to -82.4 | -82.6 | -85.4 to -79.9 | -82.0 | -85.9 to -79.6 |

All figures are in dBc against the limit of -35 dBc. The schematic's ripple at the reference rate is 1.8 to 6.8 uV at the three corners and at most 16 uV in the samples, close to ngspice's 1 uV voltage tolerance, so its figures show only that the ripple is a few microvolts and move by several dB with the time step. The extracted cell's ripple is 14 to 38 uV at the corners and at most 48 uV in the samples. In every run fb sits within 80 ps of ref at the lock phase, and the net charge over the recorded cycles is under 0.5 fC a cycle.

### CPU time

| Netlist | tt | ss | ff |
|---|---|---|---|
| Schematic | 0.12 | 0.10 | 0.13 |
| Extracted | 0.22 | 0.22 | 0.27 |

The table gives CPU minutes of one ngspice run, each timed alone on a quiet machine from its deck in the run folder. The script adds 0.02 CPU minutes. On a loaded machine the same runs took up to twice as long (0.42 CPU minutes for the extracted run at tt). With 21 runs in each configuration, the testbench costs about 3 CPU minutes on the schematic and 5.5 on the extracted cell, and the planted fault's 21 runs about 8 more.

## Zero-error charge and linearity

The pump's four switch gates are cross-coupled in pairs, each gate three times the unit gate. The gate that turns a switch off waits for the gate that turns the other switch of its pair on, so neither the source's drain node (pu) nor the sink's (ns) is left floating for long while the pair changes over. With plain NAND and NOR gates of equal size the NAND's falling output led the NOR's rising one by about 45 ps, which left ns floating at the start of every down pulse, and the cell put -2.1 fC a cycle on out at zero phase error at tt. The committed cell of f0144ee cancelled that with a weak pull-up on one gate, tuned at tt alone. The PFD's flip-flops drive their outputs through a NOR whose pull-up is 1.5 times its pull-down's scale, so that the flip-flop set first does not end its pulse later than the other (Design review, R18 and R21).

### Charge against phase error

The figures below are the net charge of one reference cycle, in fC, on the extracted cell at the filter's 0.83 V, against fb's lag behind ref in ps. They come from a scratch deck, the pump testbench with fb moved once a cycle through the listed phases, run with `signoff sim` in a scratch copy of `signoff/sscg.toml` at `--samples 0`. The committed cell is f0144ee, and the new cell is the working tree on top of f0144ee. Two runs of the deck on one cell differ by up to 0.3 fC, so the second decimal is not significant.

| Cell | Corner | -200 | -100 | -50 | -25 | 0 | +25 | +50 | +100 | +200 |
|---|---|---|---|---|---|---|---|---|---|---|
| committed | tt | -10.88 | -5.86 | -3.04 | -1.58 | -0.13 | 1.22 | 2.57 | 5.28 | 10.25 |
| committed | ss | -9.09 | -4.86 | -2.65 | -1.50 | -0.39 | 0.70 | 1.80 | 3.96 | 7.96 |
| committed | ff | -12.68 | -6.70 | -3.01 | -1.64 | 0.32 | 2.03 | 3.71 | 6.86 | 12.60 |
| new | tt | -9.13 | -4.50 | -2.24 | -0.91 | 0.30 | 1.59 | 2.90 | 5.32 | 9.69 |
| new | ss | -6.89 | -3.27 | -1.40 | -0.44 | 0.57 | 1.56 | 2.55 | 4.51 | 8.02 |
| new | ff | -11.82 | -6.40 | -3.63 | -1.97 | -0.36 | 1.10 | 2.88 | 5.66 | 11.18 |

The gain near zero is the least-squares slope over the points within 50 ps. The long-pulse currents are the slopes from 1000 to 2000 ps of phase error, up for fb late and down for fb early, and the ratio is the gain over their mean.

| Cell | Corner | Gain near zero (uA) | Up, long pulses (uA) | Down, long pulses (uA) | Ratio |
|---|---|---|---|---|---|
| committed | tt | 56.1 | 46.4 | 47.6 | 1.19 |
| committed | ss | 44.3 | 37.4 | 37.8 | 1.18 |
| committed | ff | 68.4 | 57.6 | 59.7 | 1.17 |
| new | tt | 51.2 | 46.2 | 47.4 | 1.09 |
| new | ss | 39.6 | 37.2 | 37.8 | 1.06 |
| new | ff | 64.3 | 57.3 | 59.6 | 1.10 |

The new cell's remaining 6 to 10% is not traced. The deck took 2.7 and 3.5 CPU minutes for the three corners in two runs on a loaded machine.

### Testbench figures

The testbench's own figures below come from `signoff sim signoff/sscg.toml pump --corner tt,ss,ff -j 2`, with `--samples 0` for the corner runs and `--samples 6` for the mismatch samples, and from the same with `--corner ss --at temp=-40` for ss at -40 C. The committed cell is f0144ee. Its testbench did not print the zero-error charge and lock phase, so they come from the present script run over the deck logs of those runs. The new cell is the working tree on top of f0144ee. Each entry gives the corner run and, in parentheses, the range over the six samples, or for `ref_spur` the worst sample.

| Corner | Zero-error charge, committed (fC) | Zero-error charge, new (fC) | Lock phase, committed (ps) | Lock phase, new (ps) | `ref_spur`, committed (dBc) | `ref_spur`, new (dBc) |
|---|---|---|---|---|---|---|
| tt | 0.05 (-2.07 to 1.54) | -0.15 (-1.90 to 1.26) | 3.8 (-26.0 to 36.0) | -6.2 (-31.7 to 26.7) | -80.5 (worst -74.8) | -76.5 (worst -79.7) |
| ss | -0.31 (-2.66 to 1.44) | 0.40 (-1.76 to 2.17) | 11.4 (-29.2 to 58.7) | -14.0 (-59.2 to 36.6) | -86.8 (worst -78.0) | -83.4 (worst -82.3) |
| ff | 0.20 (-1.26 to 2.06) | -0.53 (-1.99 to 0.21) | -3.2 (-28.6 to 19.0) | 5.7 (-7.9 to 22.9) | -88.2 (worst -68.4) | -87.5 (worst -76.8) |
| ss, -40 C | -1.26 (-3.37 to 0.90) | 0.66 (-2.09 to 2.45) | 26.6 (-16.4 to 73.5) | -24.9 (-67.8 to 34.6) | -81.8 (worst -76.0) | -64.7 (worst -71.9) |

The zero-error charge is that of cycle 1, which still carries the start: the charge-against-phase deck, whose aligned cycles come later, gives 0.30, 0.57 and -0.36 fC at tt, ss and ff for the new cell. Mismatch spreads it by 1.0 to 1.7 fC (one sigma over six samples) on either cell, far more than the corner runs differ, and the lock phase of a sample lies within 75 ps of ref. `ref_spur` stays at least 29 dB under its limit. The new cell's worst, -64.7 dBc at ss and -40 C, is the corner run whose secant overshot (see Printed figures) and left -1.7 fC a cycle in the recorded cycles.

The run with six samples at tt, ss and ff took 6.4 CPU minutes and 3.5 minutes of wall time at `-j 2` on a loaded machine.

## Planted fault

`tests/faults/cp_sink_gates_crossed.patch` crosses the gates of the sink's out and dump switches, in the pump's netlist and in its drawing, and the fault's build redraws the cell. The sink then pulls from the filter between pulses, and no fb phase within 11 ns can offset it. On a scratch copy of the project at 180879a, with the layout key and `make layout` after the patch, the testbench printed -15.2, -19.4 and -11.2 dBc at tt, ss and ff on the extracted cell, with fb at its 11 ns limit and -600 to -930 fC net charge a cycle. The schematic at tt printed -14.9 dBc. An extracted run under the fault took 0.36 CPU minutes at tt. With the cross-coupled switch gates, on a copy of the working tree on top of f0144ee with the patch applied and `make setup`, the testbench printed -15.3, -19.4 and -11.3 dBc at tt, ss and ff on the extracted cell, with fb at its 11 ns limit and -604 to -926 fC net charge a cycle.

Four other faults were tried on the schematic, with the testbench of that time, and left the row met, so they were not kept: the replica's down switch with its gate on vss (-45 dBc at tt, -43 dBc at ff), the replica amplifier's inputs swapped (-43 dBc at tt, with the sink off), the dump amplifier's inputs swapped (-50 dBc at tt and ff) and the PFD's reset delay capacitor left out (-102 dBc at tt). A balanced pump with one wrong current gives a charge dipole within each cycle, whose ripple at 37.5 MHz is small. Only a fault that leaves charge on the filter for most of the cycle reaches the limit.

## Running it

Run one corner while working with

    signoff sim signoff/sscg.toml pump --corner tt --samples 0 --out build/work/pump/tt

and add `--schematic` for the schematic where the cell has its layout key. The figures above were not taken from a whole sign-off run of `signoff/sscg.toml`. `signoff run signoff/pfdcp.toml -j 2` on the working tree on top of f0144ee, with the cross-coupled switch gates, ended SIGNOFF PASS (DRC, LVS, extraction, the `ref_spur` row and the planted fault).
