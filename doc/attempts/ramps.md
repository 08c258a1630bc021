# Corrector ramp attempts

The decks and configurations named below were scratch files of this work and are not kept in the repository; the netlist of attempt 12, the best of them, is `doc/attempts/dcc_switched_reference.sp`.

Every run is `signoff sim build/work/ramp/configs/<variant>.toml <bench> --corner X --samples 0 [--at temp=T]`
on the schematic with the corrector's wire loads, working tree on top of ede35ab. `ramp_quick` holds codes
0, 4, ..., 60 and 63 for four cycles each at 42, 50 and 58% inputs (steps divided by 4), `ramp` every code.
Duty is the mean of the third and fourth cycle after each code change, at the corrector's output (out) and
the output buffer's (buf). A "stop" is a code with no whole output cycle in its window. Supply current is
the corrector's own supply over 16 cycles at code 32 and a 50% input.

## Trip points and diode levels (deck trip.sp, operating point)

| Combination | ibias (uA) | trip n6/p3 (V) | trip n2/p3 (V) | PMOS diode VSG, 10 uA/um (V) | NMOS diode VGS, 10 uA/um (V) |
|---|---|---|---|---|---|
| tt -40 C | 9.5 | 0.755 | 0.811 | 0.994 | 0.824 |
| tt 25 C | 11.3 | 0.760 | 0.838 | 0.883 | 0.792 |
| tt 125 C | 13.9 | 0.767 | 0.880 | 0.715 | 0.755 |
| ss -40 C | 8.2 | 0.725 | 0.764 | 1.065 | 0.870 |
| ss 125 C | 11.9 | 0.754 | 0.839 | 0.788 | 0.789 |
| ff -40 C | 11.5 | 0.760 | 0.853 | 0.918 | 0.780 |
| ff 125 C | 16.8 | 0.774 | 0.915 | 0.639 | 0.725 |

(ibias here is into a 0 V load at the supply, not the corrector's diode.) The trip point of the present
inverter hardly moves, so the range's fall with temperature comes from the bias current (+77% from ss
-40 C to ff 125 C) and, over process, from the MIM unit: with 1.15 um units the kit's corners give
2.58 fF (low) to 4.34 fF (high), a ratio of 1.68, because the edge term sw_cap_mim_dw moves with the
corner. The res_high_po body carries tc1 = 0.514e-3 and tc2 = 1.22e-6 (tnom 30), not 1.4e-3.
A current proportional to 1/R therefore spreads a code's delay by R C, 1.34 x 1.68 = 2.25 from ss to ff,
beyond the 1.6 allowed before the trip point or temperature count. Only a current that carries the MIM
unit itself can hold the step: a switched capacitor of bank units charged once a cycle. Its charge
Csc (vdd - VGS) against the trip point of an n2/p3 inverter spreads by about 1.19 over the seven
combinations in this table (0.83 to 0.91 at -40 and 125 C, ss and ff apart).

## Attempt 0: the present corrector (dcc_base.sp)

| Combination | Input | out code 0 / 32 / 63 (%) | step max / min (%) | stops | buf code 0 / 32 / 63 (%) |
|---|---|---|---|---|---|
| tt 25 C | 42 | 28.68 / 42.88 / 55.41 | 0.485 / 0.370 | 0 | 28.75 / 42.92 / 55.64 |
| tt 25 C | 50 | 36.59 / 50.56 / 63.61 | 0.487 / 0.364 | 0 | 36.72 / 50.64 / 63.83 |
| tt 25 C | 58 | 44.28 / 58.95 / stops | 0.647 / 0.300 | 1 | 44.40 / 59.11 / stops |
| ss 125 C | 42 | 27.28 / 42.44 / 56.63 | 0.497 / 0.419 | 0 | 27.05 / 42.23 / 56.45 |
| ss 125 C | 50 | 35.35 / 50.63 / 64.68 | 0.505 / 0.418 | 0 | 35.26 / 50.44 / 64.58 |
| ss 125 C | 58 | 43.18 / 58.58 / stops | 0.549 / 0.422 | 3 (56, 60, 63) | 43.12 / 58.43 / stops |
| ff 125 C | 42 | 37.32 / 42.04 / 46.78 | 0.240 / 0.082 | 0 | 37.27 / 42.10 / 46.89 |
| ff 125 C | 50 | 44.93 / 50.16 / 54.76 | 0.239 / 0.068 | 0 | 44.99 / 50.23 / 54.80 |
| ff 125 C | 58 | 52.81 / 58.31 / 62.57 | 0.272 / 0.081 | 0 | 52.82 / 58.26 / 62.50 |

Corrector supply current: 775 uA at tt (1.40 mW), 817 uA at ss 125 C, 922 uA at ff 125 C.
At tt code 63 already stops the output with a 58% input. At ff 125 C a 42% input reaches 46.8%.

## Attempt 1: switched-capacitor reference through NMOS switches (dcc_a1.sp)

The ramps' mirror gate g is fed from a PMOS diode whose current comes from an NMOS diode (w=2, 11 uA/um)
charged by 9 bank units precharged to the supply in the high phase and emptied into the diode in the
low phase, through three NMOS in series (x0, x2 and an enable from the bias). Trip inverters n4/p6.
The bias current only enables the reference.

| Combination | Input | out code 0 / 32 / 63 (%) | step max / min (%) | stops |
|---|---|---|---|---|
| tt 25 C | 42 | every code stops | | 17 |
| tt 25 C | 50 | 30.70 / 47.77 / stops | 0.616 / 0.337 | 7 |
| tt 25 C | 58 | 37.46 / stops / stops | 0.781 / 0.478 | 11 |
| ss -40 C | all | every code stops | | 17 |
| ff 125 C | 42 | 36.42 / 42.15 / 47.24 | 0.259 / 0.096 | 0 |
| ff 125 C | 50 | 44.32 / 50.04 / 55.45 | 0.264 / 0.072 | 0 |
| ff 125 C | 58 | 51.89 / 58.25 / 64.02 | 0.269 / 0.107 | 0 |

Supply current 570 uA at tt, 289 uA at ss -40 C, 1023 uA at ff 125 C. The transfer to a diode near
0.8 V through three NMOS in series has too little gate overdrive at ss and tt (1.71 V less 0.87 V
against a threshold raised by the body effect), so the capacitor is not emptied and the ramp current
collapses. Failed.

## Attempt 2: transfer gate into a low-VGS diode (dcc_a2.sp)

The transfer is a transmission gate (NMOS on x2, PMOS on x1) into a wide NMOS diode (w=16, VGS near
0.63 V at tt), the precharge three PMOS in series (x0, x2 and the inverted enable), 10 units, trip
inverters n2/p6. The operating point's ratio of trip point to vdd - VGS spreads by 1.10 over the seven
combinations.

| Combination | Input | out code 0 / 32 / 63 (%) | step max / min (%) | stops |
|---|---|---|---|---|
| tt 25 C | 42 | 33.81 / 41.81 / 48.98 | 0.292 / 0.188 | 0 |
| tt 25 C | 50 | 41.66 / 49.52 / 56.69 | 0.289 / 0.189 | 0 |
| tt 25 C | 58 | 49.55 / 57.56 / 64.83 | 0.321 / 0.186 | 0 |
| ss -40 C | 42 | every code stops | | 17 |
| ss -40 C | 50 | 31.74 / 50.73 / stops | 0.677 / 0.507 | 3 |
| ss -40 C | 58 | 39.72 / 58.77 / stops | 0.709 / 0.542 | 7 |
| ff 125 C | 42 | 37.75 / 42.02 / 45.97 | 0.215 / 0.079 | 0 |
| ff 125 C | 50 | 45.30 / 49.65 / 53.74 | 0.213 / 0.043 | 0 |
| ff 125 C | 58 | 53.41 / 57.72 / 61.66 | 0.249 / 0.049 | 0 |

Supply current 1012 uA at tt, 882 uA at ss -40 C, 1102 uA at ff 125 C. At tt the transfer now completes
(f swings 0.64 to 1.82 V, n at 0.674 V), but the reference delivers about 30 uA, so the mirror gate g sits
at 0.74 V: the sources run at 15 uA/um with VSG 1.06 V and leave the ramp only about 1.0 V before they
leave saturation. The step then depends on the sources' headroom more than on the current, and spreads
by 4.6 from ff 125 C to ss -40 C. Failed.

## Attempt 3: sources at 5 uA/um, 6 units, trip inverters n4/p6 (dcc_a3.sp)

| Combination | Input | out code 0 / 32 / 63 (%) | step max / min (%) | stops |
|---|---|---|---|---|
| tt 25 C | 42 | 33.69 / 41.75 / 49.18 | 0.301 / 0.216 | 0 |
| tt 25 C | 50 | 41.63 / 49.81 / 57.30 | 0.328 / 0.194 | 0 |
| tt 25 C | 58 | 49.38 / 57.75 / 65.43 | 0.328 / 0.186 | 0 |
| ss -40 C | 42 | every code stops | | 17 |
| ss -40 C | 50 | 30.29 / 51.08 / stops | 0.828 / 0.559 | 4 |
| ss -40 C | 58 | 38.38 / 59.18 / stops | 0.730 / 0.602 | 8 |
| ff 125 C | 42 | 37.87 / 41.64 / 45.13 | 0.194 / 0.063 | 0 |
| ff 125 C | 50 | 45.81 / 49.44 / 52.99 | 0.202 / 0.044 | 0 |
| ff 125 C | 58 | 53.92 / 57.46 / 60.88 | 0.204 / 0.025 | 0 |

Supply current 1009 uA at tt. Fewer units left the step unchanged, so the ramp current did not follow the
reference. The mirror gate g sat at 0.866 V (tt), 0.647 V (ss -40 C) and 1.111 V (ff 125 C) while the
capacitor's charge moved by less than 20%: the NMOS copy XMM (w=16, L=0.15, 1.2 uA/um, weak inversion)
runs its drain at g, 0.2 V above the diode's, and drain-induced barrier lowering multiplies its current.
Failed.

## Attempt 4: reference diode and copy at L=1 (dcc_a4.sp)

| Combination | Input | out code 0 / 32 / 63 (%) | step max / min (%) | stops |
|---|---|---|---|---|
| tt 25 C | 42 | 32.72 / 41.88 / 50.54 | 0.332 / 0.231 | 0 |
| tt 25 C | 50 | 40.50 / 49.88 / 58.54 | 0.365 / 0.212 | 0 |
| tt 25 C | 58 | 48.40 / 58.23 / 66.84 | 0.415 / 0.202 | 0 |
| ss -40 C | 42 | every code stops | | 17 |
| ss -40 C | 50 | 31.11 / 50.90 / stops | 0.818 / 0.551 | 3 |
| ss -40 C | 58 | 38.67 / 59.08 / stops | 2.106 / 0.603 | 7 |
| ff 125 C | 42 | 37.46 / 42.05 / 46.29 | 0.217 / 0.082 | 0 |
| ff 125 C | 50 | 45.41 / 49.70 / 54.01 | 0.256 / 0.069 | 0 |
| ff 125 C | 58 | 53.34 / 57.93 / 61.92 | 0.244 / 0.063 | 0 |

Supply current 989 uA at tt, 849 uA at ss -40 C, 1081 uA at ff 125 C. The reference now delivers what the
capacitor predicts: about 17.6 uA at tt, 17.4 uA at ss -40 C and 14.9 uA at ff 125 C, and a code's
predicted C Vtrip / I spreads by 1.2 over the three. The ramp's slope at code 60 (from the waveform of
c, 27 ps resolution) gives about 480 uA at ss -40 C, the mirror's 26 times, but 780 uA at tt and
1060 uA at ff 125 C. The mirror gate sits at VSG 0.69 V at ff 125 C, near weak inversion, where the
L=0.15 sources with 1.3 V across them carry 2.7 times the diode's current. Failed.

## Attempt 5: sources and their diode at L=0.3 (dcc_a5.sp)

| Combination | Input | out code 0 / 32 / 63 (%) | step max / min (%) | stops | buf code 0 / 32 / 63 (%) |
|---|---|---|---|---|---|
| tt 25 C | 42 | 34.67 / 41.27 / 47.52 | 0.248 / 0.171 | 0 | 34.94 / 41.41 / 47.57 |
| tt 25 C | 50 | 42.52 / 49.25 / 55.58 | 0.270 / 0.162 | 0 | 42.50 / 49.24 / 55.71 |
| tt 25 C | 58 | 50.33 / 57.48 / 63.48 | 0.263 / 0.122 | 0 | 50.73 / 57.62 / 63.64 |
| ss -40 C | 42 | 27.84 / 41.42 / 53.18 | 0.507 / 0.332 | 0 | 28.28 / 41.97 / 53.63 |
| ss -40 C | 50 | 36.04 / 49.53 / 61.45 | 0.513 / 0.347 | 0 | 36.71 / 50.08 / 62.00 |
| ss -40 C | 58 | 44.01 / 57.80 / 69.96 | 0.486 / 0.373 | 0 | 44.77 / 58.39 / 70.74 |
| ff 125 C | 42 | 37.79 / 41.70 / 45.12 | 0.189 / 0.026 | 0 | 37.93 / 41.79 / 45.27 |
| ff 125 C | 50 | 45.51 / 49.42 / 53.17 | 0.219 / 0.073 | 0 | 45.52 / 49.51 / 53.14 |
| ff 125 C | 58 | 53.50 / 57.44 / 60.99 | 0.218 / 0.041 | 0 | 53.52 / 57.24 / 60.97 |

Supply current 1005 uA at tt. The output no longer stops at ss -40 C (code 63 at a 58% input gives 70%),
but the mean step is 0.21% at tt, 0.40% at ss -40 C and 0.12% at ff 125 C. From the step, the ramp
current is 2.3 times the capacitor's prediction at tt and 3.7 times at ff 125 C. A suspected overlap of
the precharge with the transfer gate's PMOS was removed in attempt 6 and changed nothing.

## Attempt 6: NMOS-only transfer, precharge released by a fifth inverter (dcc_a6.sp)

The transfer gate's PMOS half is removed and the precharge's second switch is gated by x4 = not x3, so the
precharge and the transfer are two stages apart at both edges.

| Combination | Input | out code 0 / 32 / 63 (%) | step max / min (%) | stops |
|---|---|---|---|---|
| tt 25 C | 42 | 34.66 / 41.44 / 47.80 | 0.257 / 0.161 | 0 |
| tt 25 C | 50 | 42.67 / 49.54 / 55.70 | 0.252 / 0.174 | 0 |
| tt 25 C | 58 | 50.74 / 57.53 / 63.69 | 0.274 / 0.129 | 0 |
| ss -40 C | 42 | 27.23 / 36.67 / stops | 0.432 / -5.927 | 3 |
| ss -40 C | 50 | 31.76 / 50.21 / 62.87 | 0.982 / 0.389 | 0 |
| ss -40 C | 58 | 44.13 / 58.28 / stops | 0.528 / 0.343 | 2 |
| ff 125 C | 42 | 37.99 / 41.77 / 45.59 | 0.199 / 0.065 | 0 |
| ff 125 C | 50 | 45.78 / 49.60 / 53.36 | 0.227 / 0.056 | 0 |
| ff 125 C | 58 | 53.75 / 57.57 / 61.15 | 0.202 / 0.027 | 0 |

The reference levels are the same as in attempt 5 (n 0.722 V, g 0.590 V at tt), so the overlap was not
the cause, and the upper codes at ss -40 C now stop again at 42 and 58% inputs (the precharge ends
later in the short high phase). Worse than attempt 5.

## Open at the deadline

In attempts 4 to 6 the reference delivers the charge that the capacitor predicts (the swing of f times
six units, 17 to 23 uA), yet the step implies a ramp current 1.4 (ss -40 C), 2.3 (tt) and 3.7
(ff 125 C) times the mirror's 26 times that. The present corrector obeys C Vtrip / I within 15% at tt
and ff 125 C, so the new parts are the suspects: the 52 sources at L=0.3 and w=2 with their larger drain
node ps, which is precharged to the supply between ramps and shared with c through XM21, and the
n4/p6 trip inverters. The next runs should probe the sources' current during a ramp (the voltage
across XM21) and the level of c at the trip, at tt and ff 125 C, before any size is tuned.

## Attempt 7: enable node renamed (dcc_a7.sp, otherwise attempt 5)

Attempts 1 to 6 named the enable node `on`, which is also the comparator's latch node. The enable was
then the comparator's precharged output (1.79 V with the clock held low), and with the bias disabled
the corrector still ran its ramps. The node is now `biased`.

| Run (tt, bias disabled, deck ramp_off.sp) | Corrector supply, input running (uA) |
|---|---|
| present corrector | 288 |
| attempt 5 (enable on the comparator node) | 456 |
| attempt 7 | 317 (biased at 0.1 mV) |

The running input's own switching (input buffer, stage inverters, plate discharge) sets these figures,
so the deck now also stops the input for a static reading (attempt 8 onwards).

### Probe of attempt 7 at tt (ramp_probe2.sp, zero-volt sources in a copy of the netlist)

| Quantity | Value |
|---|---|
| PMOS diode, NMOS copy, current into n, current from the fill | 42.3, 42.4, 42.9, 42.1 uA |
| f swing | 0.648 to 1.827 V |
| Charge per cycle | 56 fC, so f carries 47 fF against 20 fF of MIM |
| c when cb falls | 1.20 V (tt), 1.29 V (ff 125 C) |

The reference is a faithful copy of the charge on f, but more than half of f's capacitance is the
switches' junctions: three series PMOS (the middle node follows f through the always-on enable
device) and the transmission gate, all w=4 to 6 um. That share does not follow the MIM corner, which is
why the step spread 2.5 to 2.8 times between ss and ff in attempt 5 while it stayed within 1.3 over
temperature at one process.

## Attempt 8: single fill and transfer devices, 12 units, 13 times mirror (dcc_a8.sp, dcc_a8b.sp)

The fill is one PMOS (w=3) on a NAND of x1, x3 and biased, the transfer one NMOS (w=2) on a NOR of x1
and x3. The PMOS diode has four fingers of the sources (13 times). From here the decks warm up for 300
cycles (at ss and -40 C the reference settles in about 300 ns) and carry a nodeset for n, g and f.

| Combination | Input | out code 0 / 32 / 63 (%) | step max / min (%) | stops |
|---|---|---|---|---|
| tt 25 C | 42 | 28.66 / 42.01 / 54.79 | 0.460 / 0.339 | 0 |
| tt 25 C | 50 | 37.14 / 50.34 / 64.29 | 0.466 / 0.224 | 0 |
| tt 25 C | 58 | 43.88 / 59.02 / stops | 0.585 / 0.233 | 4 (52 to 63) |
| ff 125 C | 42 | 34.45 / 42.54 / 51.66 | 0.326 / 0.170 | 0 |
| ff 125 C | 50 | 42.17 / 50.59 / 59.54 | 0.362 / 0.152 | 0 |
| ff 125 C | 58 | 50.19 / 58.57 / 67.76 | 0.334 / 0.152 | 0 |
| ss 125 C | all | operating point failed (a8, pull-down l=20); a8b (l=8): 15 of 17 codes stop | | |
| ss -40 C | all | operating point failed (a8); a8b: every code stops | | |

Supply current 905 uA at tt. The range at ff 125 C is now +-8.7% (was +-4.3%), and tt over ff 125 C is
1.55. At ss the transfer NMOS, with n near 0.65 V at its source, leaves f at 1.24 V (ss 125 C) and
1.4 V (ss -40 C) instead of n, and even at tt 0.14 V above n, so the charge depends on the transfer's
drive, which also explains part of the remaining spread.

## Attempt 9: transmission gate for the transfer (dcc_a9.sp)

A PMOS half (w=2, on passb, the NOR's inverse) joins the transfer NMOS.

| Combination | Input | out code 0 / 32 / 63 (%) | step max / min (%) | stops |
|---|---|---|---|---|
| tt 25 C | 42 | 29.68 / 42.19 / 54.27 | 0.427 / 0.329 | 0 |
| tt 25 C | 50 | 37.71 / 50.31 / 62.90 | 0.439 / 0.348 | 0 |
| tt 25 C | 58 | 44.88 / 58.35 / 73.57 | 0.780 / 0.320 | 0 |
| ss -40 C | 42, 50 | every code stops | | 17 |
| ss -40 C | 58 | 23.67 / stops / stops | | 16 |
| ff 125 C | 42 | 34.51 / 42.48 / 51.47 | 0.322 / 0.188 | 0 |
| ff 125 C | 50 | 42.29 / 50.59 / 59.42 | 0.325 / 0.142 | 0 |
| ff 125 C | 58 | 50.37 / 58.64 / 67.57 | 0.332 / 0.148 | 0 |

Supply current 942 uA at tt. At tt f now falls to 0.75 V against n at 0.708 V and the mean step is
0.40% (tt) against 0.27% (ff 125 C), a ratio of 1.48; code 63 with a 58% input no longer stops at tt,
but the steps near the top bend (0.78%). At ss -40 C f still stops at 1.19 V with n at 0.72 V: with
1.71 V on its gate and 0.72 V at its source, the NMOS is at its threshold, and the PMOS half is near
its own once f approaches n.

## Attempt 10: low-threshold transfer NMOS (dcc_a10.sp)

| Combination | Input | out code 0 / 32 / 63 (%) | step max / min (%) | stops |
|---|---|---|---|---|
| tt 25 C | 42 | 30.00 / 42.30 / 54.23 | 0.421 / 0.336 | 0 |
| tt 25 C | 50 | 37.95 / 50.24 / 62.53 | 0.459 / 0.335 | 0 |
| tt 25 C | 58 | 45.92 / 58.43 / 71.00 | 0.463 / 0.355 | 0 |
| ss -40 C | 42 | every code stops | | 17 |
| ss -40 C | 50 | 26.36 / stops / stops | | 15 |
| ss -40 C | 58 | 32.22 / stops / stops | 0.779 / 0.583 | 11 |
| ff 125 C | 42 | 34.51 / 42.49 / 51.47 | 0.322 / 0.189 | 0 |
| ff 125 C | 50 | 42.30 / 50.58 / 59.43 | 0.328 / 0.143 | 0 |
| ff 125 C | 58 | 50.38 / 58.66 / 67.59 | 0.332 / 0.148 | 0 |

Supply current 951 uA at tt. tt now meets the range and monotonicity at all three inputs. At ss -40 C the
waveforms (ramp_dbg.sp) show the transfer as an RC of about 300 ps, so f ends near 0.96 V against n at
0.75 V, and the transfer window opens only 100 ps into the low phase because x3 lags x1 by 150 ps there.
An operating-point table with low-threshold diodes (w=16, L=1 at 40 uA) gives VGS 0.11 V lower with the
same 1.125 spread of trip point over vdd - VGS.

## Attempt 11: low-threshold reference diode, wider transfer gate, 1 uA detector (dcc_a11.sp)

The reference diode and its copy are nfet_01v8_lvt (w=16, L=1), the transfer gate w=4 (LVT NMOS and a
PMOS), and the bias detector's pull-down takes its gate from ibias, so it draws about 1 uA.

| Combination | Input | out code 0 / 32 / 63 (%) | step max / min (%) | stops |
|---|---|---|---|---|
| tt 25 C | 42 | 31.51 / 42.25 / 52.56 | 0.389 / 0.261 | 0 |
| tt 25 C | 50 | 39.32 / 50.19 / 60.53 | 0.401 / 0.254 | 0 |
| tt 25 C | 58 | 47.04 / 58.05 / 68.77 | 0.425 / 0.275 | 0 |
| ss -40 C | 42 | 23.30 / 41.91 / 57.36 | 0.855 / 0.447 | 0 |
| ss -40 C | 50 | 32.56 / 50.22 / stops | 0.863 / 0.494 | 1 |
| ss -40 C | 58 | 38.75 / stops / stops | 0.784 / 0.059 | 10 |
| ff 125 C | 42 | 35.31 / 42.44 / 49.95 | 0.292 / 0.118 | 0 |
| ff 125 C | 50 | 43.36 / 50.21 / 57.96 | 0.325 / 0.112 | 0 |
| ff 125 C | 58 | 51.31 / 58.38 / 65.80 | 0.320 / 0.133 | 0 |

Supply current 982 uA at tt. A probe of the same netlist (ramp_probe.sp, code 0, 50% input):

| Combination | Reference current (uA) | f swing (V) | Ramp current at c = 0.8 V (uA, share of 13 times) | Source drain pr (V) | c when cb falls (V) |
|---|---|---|---|---|---|
| tt 25 C | 44.3 | 0.576 to 1.861 | 508 (0.88) | 1.51 | 1.14 |
| ss -40 C | 43.1 | 0.655 to 1.691 | 451 (0.81) | 1.52 | 1.09 |
| ff 125 C | 41.8 | 0.497 to 1.971 | 518 (0.95) | 1.48 | 1.17 |

The reference now follows its capacitor within the junction share (3.5 to 6.8 fF on f). The ramp switch
XM21 (w=8) carries 56 uA/um and needs VSG 1.52 V at ss -40 C with its gate at ground, so it works as a
cascode that leaves the sources 0.19 V and pushes them into triode. The trip point over vdd - VGS also
moves more than the operating-point table promised, because f rises above the supply and falls below n
by the switches' gate kicks at ff (1.474 V swing against 1.344 V).

## Attempt 12: ramp switches XM11 and XM21 at w=16 (dcc_a12.sp)

| Combination | Input | out code 0 / 32 / 63 (%) | step max / min (%) | stops |
|---|---|---|---|---|
| tt 25 C | 42 | 31.10 / 40.97 / 51.15 | 0.420 / 0.220 | 0 |
| tt 25 C | 50 | 38.93 / 48.97 / 59.52 | 0.408 / 0.228 | 0 |
| tt 25 C | 58 | 46.87 / 56.90 / 67.35 | 0.396 / 0.212 | 0 |
| ss -40 C | 42 | 23.56 / 40.79 / 56.50 | 0.678 / 0.422 | 0 |
| ss -40 C | 50 | 32.33 / 49.23 / 66.03 | 0.650 / 0.404 | 0 |
| ss -40 C | 58 | 37.53 / stops / stops | 0.844 / 0.207 | 9 |
| ff 125 C | 42 | 35.65 / 41.70 / 48.92 | 0.294 / 0.092 | 0 |
| ff 125 C | 50 | 42.84 / 49.32 / 56.95 | 0.308 / 0.120 | 0 |
| ff 125 C | 58 | 50.93 / 57.50 / 64.86 | 0.304 / 0.096 | 0 |

Supply current 1042 uA at tt. The mean step is 0.53% (ss -40 C), 0.33% (tt) and 0.22% (ff 125 C), the
same spread of 2.4 as attempt 11, so the switch's headroom was not what spreads the step.

### Probe of attempt 12 at codes 0 and 63 (50% input)

| Combination | x1 to cb, code 0 / 63 (ps) | per code (ps) | c from 0.2 to 0.8 V at code 63 (ps) | source current at code 63 (uA) | capacitance from the slope (fF) | pr at code 0 from 0.2 to 0.8 V (V) |
|---|---|---|---|---|---|---|
| ss -40 C | 170 / 563 | 6.24 | 378 | 471 to 488 | 302 | 1.51 to 1.39 |
| tt 25 C | 120 / 370 | 3.97 | 250 | 520 to 535 | 220 | 1.57 to 1.36 |
| ff 125 C | 90 / 270 | 2.86 | 150 | 523 to 559 | 136 | 1.62 to 1.35 |

The sources deliver their 13 times within 15% everywhere, but at ff 125 C the ramp sees 136 fF at code 63
against 163 fF of MIM alone. The sources' drain node pr, precharged to the supply between ramps, falls
by 0.3 to 0.5 V during the ramp while x1 finishes falling and XM21 leaves saturation, and its charge
(about 70 fF of drain junctions) reaches c. At code 0 the trip comes before pr has settled, at code 63
after, so the late codes get more of that charge and the range shrinks, most where the ramp is fast.
At ss -40 C pr hardly moves, and the full step remains.

## Attempt 13: sources back to 1 um at L=0.15 (dcc_a13.sp, on attempt 11)

Meant to halve the sources' drain charge. The step at tt rose to 0.45% and at ff 125 C to 0.25% (tt over
ff 1.8), code 63 stopped at tt with a 58% input, and every code stopped at ss -40 C. Rejected.

## Chosen version: attempt 12 (dcc.sp, the same netlist as dcc_final.sp)

All 64 codes, each held four cycles, at 42, 50 and 58% inputs (bench `ramp`). Steps are between adjacent
codes, from the mean of the third and fourth cycle after each change.

| Combination | Input | out code 0 / 32 / 63 (%) | out step max / min (%) | stops | buf code 0 / 32 / 63 (%) | buf step max / min (%) |
|---|---|---|---|---|---|---|
| tt 25 C | 42 | 31.11 / 40.96 / 51.19 | 0.567 / 0.114 | 0 | 31.25 / 41.07 / 51.31 | 0.619 / 0.039 |
| tt 25 C | 50 | 38.93 / 48.96 / 59.51 | 0.559 / 0.017 | 0 | 39.14 / 49.13 / 59.64 | 0.620 / 0.036 |
| tt 25 C | 58 | 46.87 / 56.95 / 67.37 | 0.476 / 0.176 | 0 | 46.96 / 57.14 / 67.52 | 0.578 / 0.124 |
| tt 25 C | supply | 1041.6 uA | | | | |
| tt -40 C | 42 | 29.93 / 41.07 / 52.15 | 0.711 / 0.180 | 0 | 30.19 / 41.42 / 52.46 | 0.672 / 0.162 |
| tt -40 C | 50 | 37.45 / 49.05 / 59.97 | 0.676 / 0.195 | 0 | 37.91 / 49.49 / 60.38 | 0.689 / 0.135 |
| tt -40 C | 58 | 45.23 / 56.93 / 68.23 | 1.043 / -0.145 | 0 | 45.38 / 57.47 / 68.82 | 0.968 / -0.102 |
| tt -40 C | supply | 1003.9 uA | | | | |
| tt 125 C | 42 | 32.35 / 41.14 / 50.48 | 0.401 / 0.191 | 0 | 32.30 / 40.93 / 50.29 | 0.388 / 0.178 |
| tt 125 C | 50 | 40.24 / 49.24 / 58.58 | 0.408 / 0.165 | 0 | 40.06 / 49.13 / 58.55 | 0.430 / 0.191 |
| tt 125 C | 58 | 48.19 / 57.27 / 66.80 | 0.467 / 0.136 | 0 | 48.07 / 57.13 / 66.79 | 0.440 / 0.174 |
| tt 125 C | supply | 1109.5 uA | | | | |
| ss -40 C | 42 | 23.56 / 40.80 / 56.48 | 1.325 / 0.309 | 0 | 24.19 / 41.49 / 57.23 | 1.247 / 0.228 |
| ss -40 C | 50 | 32.33 / 49.22 / 65.84 | 0.865 / -0.055 | 0 | 32.78 / 49.87 / 66.37 | 0.942 / -0.024 |
| ss -40 C | 58 | 37.54 / nan / nan | 0.999 / -1.086 | 35 | 38.11 / nan / nan | 1.244 / -1.134 |
| ss -40 C | supply | 927.4 uA | | | | |
| ss 125 C | 42 | 28.68 / 40.69 / 52.96 | 0.468 / 0.242 | 0 | 28.40 / 40.49 / 52.73 | 0.487 / 0.278 |
| ss 125 C | 50 | 36.62 / 48.96 / 61.42 | 0.526 / 0.286 | 0 | 36.38 / 48.74 / 61.15 | 0.542 / 0.282 |
| ss 125 C | 58 | 43.95 / 57.56 / nan | 1.160 / -0.333 | 4 | 43.79 / 57.42 / nan | 1.147 / -0.370 |
| ss 125 C | supply | 1078.0 uA | | | | |
| ff -40 C | 42 | 33.45 / 41.15 / 49.80 | 0.432 / -0.256 | 0 | 33.53 / 41.32 / 49.74 | 0.567 / -0.333 |
| ff -40 C | 50 | 41.14 / 48.98 / 58.06 | 0.683 / -0.099 | 0 | 41.20 / 48.98 / 57.87 | 0.726 / -0.105 |
| ff -40 C | 58 | 49.09 / 57.23 / 65.55 | 0.692 / 0.007 | 0 | 49.15 / 56.96 / 65.39 | 0.691 / -0.186 |
| ff -40 C | supply | 1009.7 uA | | | | |
| ff 125 C | 42 | 35.65 / 41.59 / 48.94 | 0.463 / 0.077 | 0 | 35.63 / 41.64 / 48.86 | 0.386 / 0.101 |
| ff 125 C | 50 | 42.83 / 49.31 / 56.98 | 0.458 / -0.008 | 0 | 43.00 / 49.39 / 56.99 | 0.434 / -0.012 |
| ff 125 C | 58 | 50.93 / 57.52 / 64.86 | 0.426 / -0.009 | 0 | 50.94 / 57.54 / 64.95 | 0.551 / -0.087 |
| ff 125 C | supply | 1152.9 uA | | | | |

range code 0 to 63 at 50%: tt 25 C 20.6, tt -40 C 22.5, tt 125 C 18.3, ss -40 C 33.5, ss 125 C 24.8, ff -40 C 16.9, ff 125 C 14.1
largest over smallest: 2.37

With the bias disabled at tt (deck ramp_off.sp): 324 uA with the input running (present corrector
288 uA), and below 1 nA once the input stops (present corrector the same), with biased at 0.1 mV.

What holds: at tt from -40 to 125 C the range moves from 22.5 to 18.3% (1.23; the present corrector
halves it), the output never stops at tt or ff, at ss 125 C only codes 60 to 63 stop with a 58% input
(at ss -40 C codes 29 to 63), and the 42% and 58% range targets are met
at tt at every temperature and at ss 125 C.

What fails:
- Range: at ff 125 C a 42% input reaches 48.9% and a 58% input 50.9% at code 0; at ff -40 C 49.8% and
  49.1%. The range still spreads 2.37 from ss -40 C to ff 125 C (target below 1.6).
- Monotonicity and stops: at ss -40 C with a 58% input 35 codes stop the output, and at ss 125 C four;
  single-code steps reach 1.3% at ss -40 C and fall below zero at ss, tt -40 C and ff.
- Power: 1042 uA at tt (1.88 mW) against 775 uA (1.40 mW) for the present corrector and about 1.2 mW
  allowed.
- The netlist uses nfet_01v8_lvt (three devices), a new implant for the layout.
- The new nodes (f, n, g, biased, fillb, pass, passb) have no entries in the corrector's wire loads.

### Longer hold at tt (bench ramp_hold, codes 24 to 40 held sixteen cycles, last four averaged)

| Step at a 50% input | 24-25 | 27-28 | 32-33 | 35-36 | 36-37 |
|---|---|---|---|---|---|
| four-cycle hold (%) | +0.56 | +0.07 | +0.24 | +0.53 | +0.14 |
| sixteen-cycle hold (%) | +0.54 | +0.14 | +0.24 | +0.59 | +0.14 |

The one-code steps repeat within 0.07% when each code is held four times longer, so their spread
(0.07 to 0.59% at tt) is the corrector's own and not settling after the change. The same bit change
(xx0011 to xx0100) gives +0.07% at 27-28 and +0.53% at 35-36, so the bank's static weights do not
explain it either. The cause was not found.
