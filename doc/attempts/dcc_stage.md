# Attempts on the current-starved corrector stage

The corrector that replaced the ramps and the set-reset latch went through the netlists below before the one in `spice/dcc.sp`. The register and the DAC's switches were then changed for code changes (second table), and the last range runs are netlists 11 and 12 below; `spice/dcc.sp` is netlist 12 with fixed shares of 65 and 61. Each was run with one scratch deck, kept out of the repository: the oscillator's level restorer driven from a 750 MHz pulse source as in the `dcc` testbench, the corrector and output buffer on the local supply into 150 fF, the reference started from near its running levels, code 32 for 250 ns, then code 0 and code 63 for 100 ns each. Duty is the mean over 25 ns windows at `clk_out`. The source gave a different duty at the restorer at each corner (45.7, 46.9, 45.1, 43.3 and 48.2% at tt, ss, ff, ss at -40 C and ff at 125 C).

The figure is the range, the duty at code 63 less the duty at code 0, in percent of the period. For the rows `dcc_range_low` and `dcc_range_high` it must exceed 18% with room for the chain's own offset, and for `dcc_step` (largest step at most 0.5%) it must stay under about 25%, since the largest step of the two ramps' 1/I law is about 1.25 times the mean step.

| Netlist | tt | ss | ff | ss -40 C | ff 125 C | Outcome |
|---|---|---|---|---|---|---|
| 1. One starved inverter, PMOS and NMOS starving, reference phases from the output | no output | | | | | the reference stopped with the clock ("Corrector reference stopped with its own clock") |
| 2. Two NMOS-starved ramps, units steered at the drain by NMOS switches, vref at 0.6 of the supply | 20.9 | 22.0 | 19.6 | 9.9 | 15.4 | steering switches off at ss and -40 C ("Corrector range halved at ss and -40 C") |
| 3. Unit pairs switched at their sources, 24 fF ramp capacitors | 27.6 | | | output at 9 to 14% duty | | slow pull-ups ("Corrector output duty of 12% at ss and -40 C") |
| 4. 6 um pull-ups, 18 fF ramp capacitors | 24.2 | 24.8 | 21.9 | 38.1 | 16.8 | the trip point's PMOS threshold spreads the range ("Corrector range spread by the ramp's trip point") |
| 5. As 4, the reference's fill switch a transmission gate | 22.3 | | | 36.8 | | ss at -40 C unchanged |
| 6. As 5, current-source-loaded NMOS trip detectors | 83% duty at code 63 | stops at code 63 | 21.1 | stops at code 63 | 83% duty at code 32 | not kept |
| 7. As 5, vref a PMOS source-gate voltage, 20 reference units | 26.7 | 28.4 | 25.1 | 37.1 | 25.6 | range follows the corner except at ss and -40 C |
| 8. As 7, 16 reference units | 22.1 | 24.5 | 20.8 | 31.5 | 20.7 | the reference not yet settled at ss, and out of regulation at ss and -40 C (gate line at its lowest) |
| 9. As 8, amplifier tail 10 uA, 12 kOhm degeneration, 1 kOhm under the line's driver, 1.6 pF dominant pole | 22.0 | 22.7 | 20.8 | 30.3 | 20.6 | regulated at every corner |
| 10. As 9, the switched capacitor built from two ramp-capacitor cells, 14 reference units | 20.5 | 21.0 | 19.5 | 27.5 | 19.6 | range within 4% of its mean at the four corners |
| 11. Netlist 15 of the second table (13 reference units), then fixed shares of 66 and 60 with 12 units | 20.1, then 19.0 | | 18.4 with 12 units | | | the fixed shares moved the duty at code 32 from 1.2% above the input to 0.3% at tt; more units per reference give less current a unit and more range, so 12 was a step the wrong way |
| 12. As 11, 14 reference units | 21.8 | 22.2 | 20.8 | 30.1 | 20.5 | code 0 with the scratch input 11.5, 11.7 and 10.7% below code 32 at tt, ss and ff |

From netlist 7 on, the range at tt, ss, ff and ff at 125 C lies within about 5% of its mean (4% in netlist 10), so one code is a near-constant fraction of the period there. At ss and -40 C it is about 35 to 40% larger. The reference is in regulation there (r at vref), so the unit current is C vref f, and the larger range comes from the ramp's swing below the supply, which there exceeds vref by more than at the other corners: the PMOS of the inverter after each ramp turns on only once the ramp is about 1.3 V below the 1.65 V local supply. The steps at ss and -40 C are then about 0.55% at the ends of the code range, above the 0.5% of `dcc_step`, which is judged at the sign-off corners only.

## Code changes between edges

The `dcc_code_change` testbench changes the code between 15 and 16, 31 and 32, and 47 and 48, both ways, at 16 phases of the clock, and prints the largest displacement of either edge at `clk_out` beyond the settled edges of the two codes (own row `dcc_code_change`, at most 5 ps). With the comparator clock toggling as around a change and the code held, the same testbench reads 2.6 ps at tt, its own floor. Each line below is one run at each corner of the netlist named, on top of netlist 10.

| Netlist | tt (ps) | ss (ps) | ff (ps) | What the waveforms showed |
|---|---|---|---|---|
| 11. Binary register of dynamic flip-flops clocked as out rises | 40.2 | 37.9 | 43.2 | a code still changing when out rose was loaded half old and half new for one cycle |
| 12. As 11, loading only while `clk` is low | 62.2 | 32.9 | 73.4 | the dynamic master, disturbed by its input while held, passed a wrong code for one cycle when `clk` fell near out's rise |
| 13. As 12, static flip-flops | 5.5 | 19.3 | 5.6 | the load cycle's rising edge 17 ps late at ss: the decoder after the register glitched while the register's bits settled |
| 14. As 13, the decoded code registered | 4.8 | 10.3 | 5.1 | the load cycle's rising edge 5 to 10 ps early at ss: a unit switched off kept conducting from the charge on its source |
| 15. As 14, an NMOS empties each unit's source while it is off | | 5.7 | 3.9 | at ss the 15/16 change alone exceeds 5 ps |
| 16. As 15, 14 reference units, fixed shares of 66 and 60, each code held five cycles in the testbench | 3.9 | 3.7 | 17.3 | at ff one phase of the 48 to 47 change moved a rising edge by 12 ps and the next falling edge by 17 ps; at the other phases the load cycle's falling edge came 4 to 5 ps early |

## Settled steps

The `dcc_sweep` testbench holds each code three cycles and reads the second and third. On the netlist of the whole run at ss it read a largest step of 1.49% and a smallest of -1.04%. The same deck with each code held eight cycles and cycles two to eight read (a scratch copy, `let hold = 8`, run at ss alone after the whole run) gave 0.53% and +0.002%, while the cycles of one code still spread by up to 1.57%. Most of the failing step at ss therefore comes from the reading of the first cycles after the register loads a code, not from the DAC's weights. The scratch chain deck, run at ss after the whole run with full-scale changes (32 to 0, then 0 to 63), showed the gate line dipping by 0.5 and 1.4 mV and recovering within about 20 ns, and the duty within 0.1% of its final value from the first 5 ns window after each change, so a slow gate line does not explain a 1.57% spread; how the sweep assigns cycles to codes right after a load was not examined.
