# Loop on the extracted PFD and pump

The phase detector and the charge pump are one drawn cell, `pfdcp` (see the PFD and charge pump layout page). In `signoff/sscg.toml` the cell has its `layout` key, so the `preset`, `model` and `loop` benches simulate Magic's extracted netlist of `build/gds/pfdcp.gds` in its place, with wiring capacitance only. Every other block is still its schematic with estimated wire loads. This page compares the loop's figures on the extracted cell with those on its schematic at tt, ss and ff, for the cell as drawn at commit 7245d0e. The pump's switch gates and their drawing changed after these runs (commits f467786 and 8ab4980), and the loop alone was run again on that cell, as shown further down.

## Running the benches

Run one bench at one corner on the extracted cell, or on the schematic with `--schematic`:

    signoff sim signoff/sscg.toml loop --corner ss
    signoff sim signoff/sscg.toml loop --corner ss --schematic

The extracted netlist is flat. Its nets keep the schematic's names with the hierarchy joined by underscores, so the benches find an inner net of the cell from whichever netlist they are given (`xpfdcp.xpfd.xup.qb` on the schematic, `xpfdcp.xpfd_xup_qb` extracted), and a net that the netlist lacks stops the bench. Every bench prints which cells were extracted. The model bench's noise runs (from commit 8eb25d0) stay on schematics where the netlist holds only the extracted cell: the pump alone with both sources on (`spice/cp.sp`), and the PFD as its own flip-flop stages and as the load of the reference buffer and of the divider's last cell (`spice/pfd.sp`). Those noise figures are schematic estimates, and the bench says so. With the extracted cell in those static runs, its unbiased pump half made every point of their sweeps need gmin stepping, and the flip-flop run at ff passed its 5-minute limit.

## Runs

| Run | Netlist of pfdcp | Solver | Made by |
|---|---|---|---|
| Schematic with wire loads | `spice/pfd.sp` and `spice/cp.sp` with their estimated wire loads | sparse | whole sign-off run of commit 58c7296 |
| Schematic | the same without wire loads, as in commit 0265f2f | sparse | `signoff sim` at each corner |
| Extracted | Magic's extraction of the layout at commit 7245d0e | sparse | `signoff sim` at each corner, benches of commit 3511010 |
| Extracted, KLU | the same | KLU | `signoff sim` at each corner, benches of commit d68804b |

The swap to the one cell changed no figure: the loop at tt with the wire loads kept in the cell's schematic gave 45.24 ps of lock error, 1.91 ps of jitter and 8.27 and 7.47% on the two model steps, as the whole run of 58c7296 did. The preset bench gave 6.1e-08 mV of drift at tt there, and the model bench 8.88 ps of random jitter.

## Loop figures

| Figure | Run | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Lock error, last 32 cycles (ps) | schematic with wire loads | 45.2 | 69.2 | 25.2 | at most 100 |
| | schematic | 38.1 | 59.1 | 17.4 | |
| | extracted | 77.4 | 168.6 | 25.1 | |
| | extracted, KLU | 76.5 | 168.4 | 26.4 | |
| Deterministic jitter (ps) | schematic with wire loads | 1.91 | 2.78 | 2.34 | at most 25 |
| | schematic | 1.99 | 2.90 | 2.55 | |
| | extracted | 1.93 | 2.79 | 3.27 | |
| | extracted, KLU | 1.83 | 2.78 | 3.25 | |
| Model against transistors, phase step (%) | schematic with wire loads | 8.3 | 8.3 | 9.4 | at most 20 |
| | schematic | 7.9 | 8.5 | 9.1 | |
| | extracted | 8.7 | 12.0 | 5.9 | |
| | extracted, KLU | 8.6 | 11.8 | 6.0 | |
| Model against transistors, divide step (%) | schematic with wire loads | 7.5 | 2.8 | 3.3 | at most 20 |
| | schematic | 6.7 | 6.0 | 4.3 | |
| | extracted | 28.4 | 26.3 | 19.2 | |
| | extracted, KLU | 33.0 | 26.8 | 17.5 | |

The lock error, jitter and phase step come from the `loop` bench's settling run (behavioural oscillator and divider, the rest on transistors) and its check run (every block on transistors), the two step figures from the settling run against the phase-domain model driven by the same steps. On the extracted cell the lock error misses its row at ss, and the divide step misses its row at tt and ss.

KLU and the default solver take the same time points over a 20 ns lock deck and agree there to 2 parts in 10^9, but over the settling run's 4.7 us the two drift apart. The divide step moved from 28.4 to 33.0% at tt and from 19.2 to 17.5% at ff between them, which is the spread to allow on that figure for the extracted cell. The other figures moved by about 5% at most.

## CPU time

CPU minutes of each bench as it printed them. The extracted cell holds 294 transistors (split fingers and dummies, against 148 in the schematic) and 782 wiring capacitors, which makes every deck that holds it slower. Without KLU the loop took 28.1 CPU minutes at ff, over the 25 that a bench may take at any corner, so the closed-loop decks now use KLU.

| Bench | Run | tt | ss | ff |
|---|---|---|---|---|
| `loop` | schematic with wire loads | 17.0 | 18.6 | 20.9 |
| | schematic | 17.0 | 18.4 | 21.7 |
| | extracted | 23.1 | 24.5 | 28.1 |
| | extracted, KLU | 18.3 | 19.7 | 23.6 |
| `model` | schematic with wire loads | 6.9 | 6.8 | 7.8 |
| | extracted, noise runs on the extracted cell | 8.8 | 14.7 | failed |
| `preset` | schematic with wire loads | 1.0 | 1.0 | 0.9 |
| | extracted | 1.9 | 2.0 | not run |

The model bench ran at commit 3511010, its block simulations one at a time (`MODEL_BENCH_WORKERS=1`). Its noise runs then held the extracted cell, which took most of the growth, and at ff the PFD's flip-flop run passed its 5-minute limit, so the bench failed after its block figures. With those runs on the PFD's schematic (commit 8eb25d0) the bench took 6.9, 6.6 and 8.3 CPU minutes at tt, ss and ff, on an extraction of a later pump drawing that was not committed. It was not run on the cell of 7245d0e. The preset bench at ff, the model and preset benches on the schematic without wire loads, and a schematic run of the cell as drawn now were not run either.

## Cell as drawn at commit 8ab4980

After these runs the pump's four switch gates were made three times the unit and drawn beside the switches (commit f467786), and the pull-up of the down out switch's gate was weakened to cancel the drawn cell's sink at zero error (commit 8ab4980). The `loop` bench with KLU (benches of commit 2124c32) on that cell's extraction gave the figures below.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock error, last 32 cycles (ps) | 66.8 | 101.3 | 39.7 | at most 100 |
| Mean error over the 8 cycles before the phase step (ps) | 41.2 | 71.1 | 20.2 | |
| Deterministic jitter (ps) | 1.96 | 3.06 | 2.78 | at most 25 |
| Model against transistors, phase step (%) | 6.7 | 7.9 | 8.1 | at most 20 |
| Model against transistors, divide step (%) | 14.1 | 16.0 | 9.9 | at most 20 |
| Analog power in lock (mW) | 3.88 | 3.50 | 4.39 | at most 18 at tt |
| CPU minutes | 20.3 | 21.7 | 24.7 | at most 25 |

The divide step now meets its row at every corner. The lock error misses its row at ss by 1.3 ps, with fb still settling 71 ps late, and stays in `signoff/pending`. The loop at ff comes within 0.3 CPU minutes of its limit. Neither the schematic of this cell nor the model and preset benches on it were run. Commit d690771 changed the same pull-up again after these runs, and its figures follow.

## Cell as drawn at commit d690771

The down out switch's gate pull-up is 1.25 units on this cell, against 1.35 at 8ab4980. The `loop` bench with KLU (benches of commit 2124c32) on its extraction gave the figures below, run with `signoff sim signoff/sscg.toml loop --corner C`.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock error, last 32 cycles (ps) | 62.9 | 98.5 | 33.9 | at most 100 |
| Mean error over the 8 cycles before the phase step (ps) | 36.8 | 66.2 | 18.5 | |
| Deterministic jitter (ps) | 1.87 | 3.10 | 3.38 | at most 25 |
| Model against transistors, phase step (%) | 6.6 | 8.9 | 8.1 | at most 20 |
| Model against transistors, divide step (%) | 15.4 | 16.4 | 8.0 | at most 20 |
| Analog power in lock (mW) | 3.88 | 3.50 | 4.39 | at most 18 at tt |
| CPU minutes | 20.2 | 21.9 | 24.1 | at most 25 |

Every row is met at every corner, the lock error at ss by 1.5 ps. The loop at ff comes within 0.9 CPU minutes of its limit.

On the same cell at tt, the `model` bench (`MODEL_BENCH_WORKERS=1`) took 4.1 CPU minutes and gave 49.73 and 49.22 uA of source and sink current at lock (1.02% mismatch) and 8.90 ps of random jitter, and the `preset` bench gave 8.1e-05 mV of drift in 1.5 CPU minutes. The `pump` bench's reference spur, worst of six mismatch samples, was -80.3, -77.9 and -78.9 dBc at tt, ss and ff. The model and preset benches were not run at ss or ff.

## Block figures on the extracted cell

| Figure | tt | ss | ff |
|---|---|---|---|
| Pump source and sink current at lock (uA) | 49.64, 49.35 | 40.14, 39.68 | 61.43, 61.41 |
| Pump mismatch (%) | 0.60 | 1.13 | 0.03 |
| Locked up and dn pulses (ps) | 445, 447 | 609, 608 | 335, 339 |
| Random jitter, estimate (ps rms) | 8.90 | 9.01 | not measured |
| Preset drift of vctrl (mV) | 2.1e-05 | 1.5e-05 | not run |

These come from the model bench at commit 3511010 and the preset bench, on the cell of 7245d0e. On the schematic with wire loads (whole run of 58c7296) the pulses were 332, 445 and 251 ps at tt, ss and ff, the mismatch 0.13, 0.38 and -0.17%, and the random jitter 8.88, 8.96 and 9.36 ps. The longer pulses follow from the wiring on the PFD's reset loop and outputs (12.8 fF on rst and 9.5 fF on each flip-flop output, against 3 and 2 fF estimated), and they raise the pump's share of the random jitter from 0.76 to 0.88 ps at tt.

## Causes

The extracted wiring is 5 to 27 times the estimated wire loads that it replaced.

| Nets | Estimated (fF) | Extracted (fF) |
|---|---|---|
| up, dn | 3, 3 | 21.2, 16.3 |
| upb, dnb | 3, 3 | 23.4, 21.1 |
| switch gates of up (out, dump) and dn (out, dump) | 2 each | 20.4, 18.4, 17.3, 17.3 |
| source and sink drains pu, ns | 3, 3 | 38.3, 28.0 |
| dump | 5 | 137.0 |
| qup, qdn | 2, 2 | 9.5, 9.4 |

To find where the charge goes, the PFD and pump were run outside signoff with the pump output held at 0.829 V, the bias from the bias block and ref and fb through kit buffers, at tt with the header and cells of the model bench's runs. Each reference cycle had one phase error (fb minus ref), and the table gives the charge delivered into the output in that cycle. An ideal 49.5 uA pump gives 9.9 fC for 200 ps.

| pfdcp netlist | Charge at zero error (fC) | Added for +200 ps (fC) | Removed for -200 ps (fC) | Added for +1 ns (fC) | Removed for -1 ns (fC) |
|---|---|---|---|---|---|
| schematic with wire loads | +0.23 | 10.03 | 10.27 | 49.3 | 49.6 |
| schematic | +0.30 | 10.16 | 10.09 | 49.4 | 49.5 |
| extracted transistors, no wiring | +0.60 | 10.23 | 10.15 | 49.5 | 49.5 |
| extracted, wiring outside the pump's inner nets only | -1.05 | 10.56 | 10.37 | 49.7 | 49.8 |
| extracted, all wiring but the four switch gates' | -2.18 | 10.57 | 10.37 | 49.9 | 50.0 |
| extracted | -1.69 | 12.36 | 13.25 | 52.4 | 54.7 |

Two effects follow, and neither comes from the transistors as drawn:

- The wiring makes the cell sink 1 to 2 fC a cycle at zero error, where the schematic sources 0.2 to 0.3 fC. The wiring outside the pump's inner nets (the PFD, its outputs and the ports) alone gives 1.05 fC, and all wiring but the switch gates' 2.18 fC. The loop cancels it with fb late, which raised the settling run's mean error over the 8 cycles before the phase step from 17.0 to 58.9 ps at tt, from 32.0 to 137.4 ps at ss and from 0.7 to 14.7 ps at ff, and the lock error with it. The offset grows with slower gates, so ss takes the most.
- The 17 to 20 fF on each of the four switch gate lines, driven by unit gates and, for the up out switch, a 2.9-unit NAND, let a pulse that outlasts the other one deliver 2.5 to 3.3 fC more than its current gives, up to errors of about 1 ns. The cell's gain near lock is therefore about 62 to 66 uA, against the 49.5 uA long-pulse currents that the model takes. After the divide step the phase error swings by up to 2 ns a cycle, and the transistor loop pulls its mean error back faster than the model: at tt the largest deviation was 645 ps against the model's 715 ps, and the last group 178 ps against 294 ps. The 1 ns phase step meets the same excess gain, and its figure moved from 8.5 to 12.0% at ss and from 9.1 to 5.9% at ff.

The deterministic jitter rose from 2.55 to 3.27 ps at ff only. The fixed offset makes the pump move vcp by 4.7 to 5.5 mV peak-to-peak every reference cycle on the extracted cell, against 0.4 to 1.1 mV on the schematic (check runs), and the ff corner passes the most of this ripple to the ring, because its V-to-I pole is the highest (12.0 MHz against 7.9 at tt and 4.2 at ss).

Moving the figures back needs changes to the drawing and to the pump's gate drivers, for example stronger drivers on the switch gate lines and equal wiring on the up and dn paths, followed by a new extraction. The causes are recorded in the note on the extracted PFD and pump's offset.

## Static offset and spread ramp

The settling run's lock error holds the tail of its 1 ns start and the offset of its own fb edge (Design review, R18). The `loop` bench therefore makes a third closed-loop run, the offset run, and prints the static offset and the spread ramp's error from it. The offset run uses the settling run's stand-in for the oscillator and divider, with two changes. The accumulator's fb reaches the PFD through two kit inverters (`sky130_fd_sc_hd__inv_1`), so the PFD sees an edge like the divider's own (190 ps from 20 to 80% at tt, against 182 ps from the divider in the check run and 25 ps from the accumulator alone), and the modulator runs on fb without the logic, with its spread and fractional inputs driven by the bench.

| Span | Cycles | Start | Figure |
|---|---|---|---|
| integer lock | 0 to 96 | filter at the control voltage for 750 MHz, first fb edge at the settling run's error before its phase step, less the model's tail of the settling run's start | `static_offset_ps`, mean error over cycles 64 to 96 |
| triangle | 96 to 160 | profile R2 C1 f_ref counts down the triangle, reference moved by the model's ramp error on cycle 96 | `spread_ramp_error_ps`, mean error over cycles 112 to 160 less the static offset and less the model's share of the divider's pattern and the start |

Both figures are positive when fb is late. Every logged modulus must equal the modulator's model, or the bench stops. Each figure is printed with a bound on what its start leaves in its window (`static_offset_tail_ps`, `spread_ramp_tail_ps`). The bound is 1.5 times the start's distance from the settled value, times the largest share of a reference step that the model's loop still holds in that window. For the ramp it adds 0.3 of the model's share that was taken out (`spread_ramp_model_share_ps`). `spread_ramp_raw_ps` is the window's mean less the static offset alone, and `spread_ramp_model_ps` the model's settled ramp error over cycles 100 to 500 of a long ramp.

The notes on the settling run's fb edge, on time points across the fb edges and on the spread ramp's start give the reasons for this arrangement.

The bench as changed here (working tree on top of f0144ee, `signoff sim signoff/sscg.toml loop --corner C --samples 0`, folders under `build/work/loop-bench`) gave the figures below. The tt run still read the ramp with the divider's residual taken out of every edge, which the note on the spread ramp's start explains, so the tt ramp figures come from the offset run alone (`ramp-tt`, the same deck built from the committed tt parameters and the tt run's settling record).

| Figure | tt (`tt1`) | ss (`ss1`) | ff (`ff1`) |
|---|---|---|---|
| `static_offset_ps` (tail bound) | -29.4 (2.0) | -36.1 (5.0) | -24.8 (1.0) |
| `offset_start_error_ps` | +47.9 | +62.5 | +39.7 |
| `spread_ramp_error_ps` (tail bound) | -26.3 (8.4), `ramp-tt` | -44.0 (8.1) | -22.4 (5.1) |
| `spread_ramp_model_share_ps` | +21.1, `ramp-tt` | -0.7 | +15.9 |
| `spread_ramp_model_ps` | -34.6, `ramp-tt` | -65.5 | -23.6 |
| `lock_error_ps` | 62.5 | 98.3 | 33.9 |
| `dj_pp_ps` (trend) | 2.75 (0.70) | 2.19 (0.16) | 2.30 (0.38) |
| CPU minutes: model measurements, lock and retune, settling, offset, check | 1.8, 2.5, 6.1, 5.7, 9.9 | 1.5, 4.3, 4.9, 5.6, 8.7 | 1.9, 3.0, 4.7, 4.0, 11.2 |
| `cpu_minutes` | 26.1 | 25.2 | 25.0 |

The three runs shared the machine with four whole transistor runs and other work, so their minutes moved with the load: the settling run took 6.1, 4.9 and 4.7 CPU minutes at tt, ss and ff, against 4.7, 5.4 and 7.0 in the last CI run. The offset run starts 77 ps (tt), 99 ps (ss) and 65 ps (ff) from its settled error, because its start is estimated from the settling run, whose ideal fb edge settles about 55 to 65 ps later (see the note on the settling run's fb edge).
