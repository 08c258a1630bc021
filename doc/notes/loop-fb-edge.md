# Settling run's fb edge and the static offset

The settling run settled with fb late (+20.6 ps at tt on the schematic, +36.8 to +66.2 ps on the extracted PFD and pump), while the whole transistor runs of 150 cycles ended with fb early (-22.6 ps at tt on the schematic, -25.7 ps at ss and -40.1 ps at tt on the extracted cell). Part of the difference is the start tails, which have opposite signs because the settling run starts with fb leading by 1 ns and the whole run with fb lagging by 1 ns. The model's response to the settling run's start still leaves +14.6 ps at tt and +30.2 ps at ss over the 8 cycles before the phase step, which puts the settling run's own offset near +23 ps at tt and +35 ps at ss. That is still 45 to 60 ps from those runs, with the opposite sign.

Much of the rest is the fb edge. The behavioural oscillator and divider drive fb from an ideal source with a 25 ps rise (20 to 80%), and the PFD's fb input sees no drive resistance at all. The divider's last cell drives the same net through an inverter of 0.5 and 1.0 um, which gives a 182 ps rise in the check run on transistors. The PFD and pump deliver a different charge at zero error for the two edges, so the loop balances at a different phase error. The offset run alone at tt (working tree on top of f0144ee, model bench parameters of `model/corners/tt.json`, `build/work/loop-bench/ab-bare` and `ab-marks`) gave these settled errors over its cycles 32 to 64:

| fb into the PFD | Rise, 20 to 80% (ps) | Static offset (ps) |
|---|---|---|
| accumulator's ideal source | 25 | +25.2 |
| accumulator through two kit inverters (`sky130_fd_sc_hd__inv_1`) | 190 | -32.1 |

The offset run therefore drives fb through two kit inverters. The accumulator's own edge is slowed to about 0.37 ns (`sharpness=20`), and the inverters' delay (147 ps at tt into 10 fF) is measured beside the reference buffer's and taken into the placement of the first compared edge.

The whole transistor run of 200 cycles at ss, made with the steps of `make loop-whole` at commit dd70269 (in its own band, 0.792 V on vctrl), ended at -15.7 ps over its last 32 cycles, still moving by +0.08 ps a cycle. Fitted from cycle 80 on with a constant and one exponential of free time constant (35.9 cycles), it settles at -11.7 ps, and fitted from cycle 60 with the model's step response scaled freely, at -17.0 ps. Its vctrl drifted by +0.076 mV/us over the last 32 cycles, which the loop follows with about +3.4 ps (C1 dV/dt T_ref / I_cp). The offset run with the inverters gave -36.1 ps at ss, which is 19 to 24 ps from the whole run's settled error by those three readings, against 45 to 60 ps for the settling run's estimate with the ideal source (+30 to +43 ps). The whole run at tt had not finished when these figures were taken.

The settling run, and with it the lock error, still takes fb from the accumulator's ideal source, because its fb edges after the phase and divide steps cannot be predicted closely enough for the time points that the inverters need (see the note on time points across the fb edges). Its lock error still holds the sharp edge's offset.
