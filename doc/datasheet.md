# dumpling-spread datasheet

dumpling-spread generates the 750 MHz clock of a 1.5 Gb/s SATA-class half-rate transmitter from a 37.5 MHz reference, with a 5000 ppm triangular down-spread at 31.25 kHz. It is a third-order charge-pump PLL with a fractional-N divider in SKY130 at 1.8 V. This sheet gives the first-cut schematic (every block as transistors, with junction areas and estimated wire loads). No block is drawn yet.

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
| `t5` to `t0` | input | duty trim code, a higher code gives a higher duty |
| `fb` | output | divided clock to the logic and the PFD |
| `clk_out` | output | corrected and buffered clock |
| `cmp` | output | duty comparator, high when the output duty is above 50% |
| `vctrl` | output | oscillator control voltage, for test |

The divider takes fb from its last cell's modout. A modulus loaded on an fb rising edge sets the length of the period that starts at that edge, and p may arrive up to about 3 ns after the edge.

## Blocks

| Block | File | Design |
|---|---|---|
| bias | `spice/bias.sp` | beta multiplier on res_high_po with start-up; pump reference as a fraction of vdd forced across three units of R2's resistor; vmid from a divider through a push-pull buffer |
| pfd | `spice/pfd.sp` | two static flip-flops, NAND reset through an inverter delay with an 8 fF MIM load, enable in the reset path |
| cp | `spice/cp.sp` | cascoded 50 uA sources in five 10 uA units, full replica with an amplifier on the sink gates, dump node buffered to the output |
| lf | `spice/lf.sp` | C1 45 pF, R2 13.5 kOhm, C2 2.5 pF, R3 10 kOhm, C3 0.7 pF plus the oscillator's input; transmission-gate preset switches |
| vco | `spice/vco.sp` | three inverters at L = 0.3 um on a shared starved ground, fixed current from a low-passed, degenerated mirror plus a degenerated V-to-I share, 5-bit binary MIM bank on each stage, level restorer |
| mmd | `spice/div23_tspc.sp`, `spice/div23_cmos.sp`, `spice/mmd.sp` | one TSPC 2/3 cell and three static CMOS 2/3 cells, modulus 16 to 31 |
| dcc | `spice/dcc.sp` | two starved ramps set and reset a latch; the falling edge's ramp carries a 6-bit binary MIM bank; RC sense and StrongARM comparator against a half-supply divider |
| outbuf | `spice/outbuf.sp` | two tapered inverters |

## Performance

The figures are the schematic's, from the project's sign-off run at tt, ss and ff; the README names the bench and run of each. The loop's settling is simulated with a behavioural oscillator and divider fitted to the transistors at each corner, and checked over ten reference cycles with every block on transistors.

| Parameter | tt | ss | ff | Specification |
|---|---|---|---|---|
| Band coverage (MHz) | 464 to 1086 | 458 to 1046 | 502 to 1154 | 600 to 900 at every corner |
| Least band overlap (%) | 17.0 | 9.8 | 21.4 | at least 3 |
| Oscillator gain at lock (MHz/V) | 211 | 140 | 258 | |
| Lock error (ps) | 16.3 | 25.9 | 6.0 | at most 100 |
| Deterministic jitter (ps pp) | 15.2 | 43.8 | 31.2 | at most 25 |
| Analog power (mW) | 3.58 | 3.43 | 3.86 | at most 18 at tt |
| Pump current (uA) | 50 | 50 | 50 | block runs outside signoff |
| Pump up/down mismatch, 0.45 to 1.25 V (%) | 0.01 | 0.09 | 0.00 | under 3, block runs outside signoff |

Random jitter, reference spur, spread depth, peak reduction, lock time and the duty after trim are not yet measured; they come with the phase-domain model, the pump bench and the dcc bench.

![Tuning curves at tt](img/tuning_tt.png)
