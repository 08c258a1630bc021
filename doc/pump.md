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
| `charge_aligned`, `charge_step` | deck | net charge of cycles 1 and 2, C |
| `charge_locked` | deck | net charge over cycles 4 and 5, C |
| `skew_ps` | deck | fb's lag behind ref at the lock phase, ps |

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

## Planted fault

`tests/faults/cp_sink_gates_crossed.patch` crosses the gates of the sink's out and dump switches, in the pump's netlist and in its drawing, and the fault's build redraws the cell. The sink then pulls from the filter between pulses, and no fb phase within 11 ns can offset it. On a scratch copy of the project at 180879a, with the layout key and `make layout` after the patch, the testbench printed -15.2, -19.4 and -11.2 dBc at tt, ss and ff on the extracted cell, with fb at its 11 ns limit and -600 to -930 fC net charge a cycle. The schematic at tt printed -14.9 dBc. An extracted run under the fault took 0.36 CPU minutes at tt.

Four other faults were tried on the schematic, with the testbench of that time, and left the row met, so they were not kept: the replica's down switch with its gate on vss (-45 dBc at tt, -43 dBc at ff), the replica amplifier's inputs swapped (-43 dBc at tt, with the sink off), the dump amplifier's inputs swapped (-50 dBc at tt and ff) and the PFD's reset delay capacitor left out (-102 dBc at tt). A balanced pump with one wrong current gives a charge dipole within each cycle, whose ripple at 37.5 MHz is small. Only a fault that leaves charge on the filter for most of the cycle reaches the limit.

## Running it

Run one corner while working with

    signoff sim signoff/sscg.toml pump --corner tt --samples 0 --out build/work/pump/tt

and add `--schematic` for the schematic where the cell has its layout key. The figures above were not taken from a whole sign-off run, and `signoff/pfdcp.toml` has not been run with this testbench here.
