# Corrector plates: attempts

The decks and configurations named below were scratch files of this work and are not kept in the repository; the netlist of the last variant (W) is `doc/attempts/dcc_plate_window.sp`.

All runs: `signoff sim build/work/plates/sscg*.toml plates --samples 0` from /work/main, working tree on top of
ede35ab. Deck `plates.sp` (from `make_decks.py`): 50% input, comparator clock held low, code held 24 cycles
after each change; changes 0.2 ns (c low), 0.9 ns (c ramping) and 1.25 ns (c at its top, just before the next
reset) after the input's rise; transitions 31<->32 and 0<->63 at each phase, and 0, 31, 32, 63 reached from
several codes. Settled duty = mean of the last 6 cycles of a hold; settling = first cycle after the change from
which every cycle is within 0.02% of that; repeat = spread of the settled duty of one code over its holds.

## 0. Today's bank (spice/dcc.sp at ede35ab), tt

- Lowest plate: -0.32 V after changes with c low, -0.14 V (ramp phase), -0.52 V (top phase).
  Highest 1.53 V. Fixed load sb: -0.04 to 1.12 V.
- Code 0: 36.72%, code 63: 63.83% (range -13.28 / +13.83).
- Repeat (start hold excluded): code 0 0.005%, 31 0.003%, 32 0.008%, 63 0.005%.
- Settling: 1 to 7 cycles, except code 0 after 32 or 31 with c low, which drifts 0.028% over the whole 24-cycle hold.
- 1.86 CPU minutes.

## A. Parks at vmid (as the oscillator's band plates), tt

Each cleared plate parked at vmid by one NMOS w 0.42 L 5 gated by the latched inverted bit; XD/XE removed;
sb parked by m=5 of the same device gated by vdd; code latch per bit (pass gate + clocked feedback),
transparent from x3's slow rise until x0 rises (window `en`); XS gates from the latch.
- Plates reach 2.39 V (c4) and dip to -0.27 V; sb 0.72 to 2.09 V.
- No code settles within 24 cycles: tail drift up to 0.46% at code 0, repeat spread 0.32% (code 0), 0.28% (31).
- Code 0: 36.90..37.22%, code 63: 66.98%. Code 32 moved from 50.64 to 53.3%.
- Cause: the plate's mean is pulled to vmid, so it sits about vmid - 0.93 mean(c), a level that depends on code
  and duty, and settles with the park's R times the bit's capacitance (28 ns for bit 5 at 250 kOhm).
  The swing of 0.93 x 1.8 V on top of that puts 2.4 V on the off switches. Rejected.

## B. Plates grounded in every window, one minimum switch per bit, tt

XD/XE replaced by one NMOS w 0.42 L 0.15 per bit from the plate to vss, gated by `en`; sb by m=5 gated by x2.
- Plates -0.17 V at every phase (steady, every cycle), highest 1.70 V; sb -0.03 to 1.35 V.
- Code 0 37.03%, code 63 68.16% (span 31.1% against 27.1% today); code 32 53.39%.
- Codes 31 and 63 drift for the whole hold (bit 5's plate, 112 fF, is not emptied by one minimum switch within a
  window, so each cycle carries the last one's error); repeat 0.046% at code 31.
- The -0.17 V is the grounding switch's channel charge, left on the plate as `en` falls fast.

## C, D. Scaled grounding switches on a window closed by x0, tt

C: the grounding switches of B scaled with the bit (m = 2^k, 63 gates on `en`); D: C plus a dummy NMOS per unit
(drain and source on the plate, gate `enb`) to take back the channel charge.
- Both failed: with 50 fF on `en` the window NOR rose only to 0.8 V before x0 closed it (x3 rising 0.4 ns after
  x1 through the weak XM7), so the latches never opened and the code stayed at its power-up value
  (code 0 and code 63 gave the same duty). Not pursued: a window that closes on x0 cannot let a loaded `en` fall
  before x1 starts the ramp, and a fast fall leaves the channel charge of B.

## P. Window as a pulse after c has fallen, slow release, tt (debug runs then the deck)

`en` is a pulse: opens three stages after x2 falls (c is down by then), closes after three more inverters, and
falls through a 0.7 um NMOS over about 80 ps, all while c is still held low; latches transparent on `le`
(NOR of x2 and the pulse's end), closing with it. Grounding switches a quarter of their bit (1,1,1,2,4,8 units)
to keep `en` light. Debug runs tuned the chain: a 0.35 um or 0.5 um long PMOS as delay gave windows that were
either too short or ran into the ramp; plain inverters with a 2 um driver for wy/wl gave a clean pulse.
- Cleared plates now sit at -0.05 V (bit 0) to -0.015 V (bits 2..5) after the release.
- Lowest plate -0.165 V, but at a set plate (c5 at code 32) while c is reset: IR drop of XS25 carrying c's
  discharge. Today's set plates dip to -0.11 V the same way; here x1 is faster because XD20..XD25's 63 gates
  are gone, so c falls faster.
- Code 0 33.27%, code 63 64.04% (span 30.8%); code 32 at 49.29% (or 49.01% in two holds with cycle-to-cycle
  jitter of the rising edge of 0.05%); repeat spread 0.28% (code 32), 0.049% (code 63).

## Q. P with x1's old load restored and wider bank switches, tt

P plus XX1 (63 minimum NMOS gates on x1, drain, source and body at vss, the gate load XD20..XD25 gave x1) and
XS w 0.55 instead of 0.42.
- Lowest plate -0.109 V, still a set plate while c is reset (c0..c4 at code 31, 25 ps long); today's is -0.112 V.
  Cleared plates: -0.05 V (bit 0) to -0.015 V. Highest 1.59 V. sb -0.04 to 1.11 V.
- Code 0 34.05%, code 63 64.12% (span 30.07% against 27.11% today); code 32 49.57% (today 50.64%).
- Repeat: 0.005% (code 0), 0.009% (31), 0.004% (32), 0.004% (63).
- Settling: 2 to 7 cycles after every change at every phase (the cycle in which a change lands counts as 1).
- The two states and cycle-to-cycle jitter of P's rising edge are gone; their cause was not isolated.
- A reltol=1e-4 run of the same deck was started and stopped to stay within two runs.

## R. Q with XS at 0.84 um per unit

- tt: lowest -0.111 V (c2), now at a code change, not a set plate; set plates dip to -0.085..-0.09 V.
  Code 0 35.97%, code 63 64.23% (span 28.26%); code 31 49.90%, 32 50.33%; repeat 0.004% or better; settling <= 7.
- ss, 42% input (`plates42`): lowest -0.102 V, code 0 25.95%, code 63 57.51%, repeat 0.021% (code 32), settling <= 6.
  At code 0 the plates reach -0.03 to -0.05 V just before the ramp; `en` has let go only ~30 ps before the ramp.
- The code-change lows come from the gap between the latch's opening (one stage after x2 falls) and `en`'s rise
  (three stages): a bit cleared in that gap turns its switch off while the plate still floats, and the switch's
  channel charge pulls the plate down until `en` grounds it (about 50 ps). The 0.2 ns change phase lands in it.

## S. R with stronger switch drivers (bits 2..5 up to wn 4 / wp 8)

- Worse: tt lowest -0.127 V (c2), ss 42% -0.116 V. A faster turn-off leaves more charge in the gap.

## T, U. Latch window opened with `en` (NOR of wy and wl)

- T: the latch's pulse peaked at 1.0 V at tt, so the code was never loaded (code 0 and 63 gave one duty).
- U (T with the pass gates and the window NOR doubled): loads the code at ss with a 42% input, lowest -0.114 V
  there; not run at tt. Dropped for lack of time.

## V. R with slow-falling switch drivers (long NMOS in XL08..XL38)

- Worse: tt lowest -0.128 V, ss 42% -0.113 V. R is kept.

## R at ss (50% input)

- Lowest plate -0.099 V (c1 at 63->0 top), highest 1.48 V. Code 0 34.14%, code 63 65.71% (span 31.57%).
- Code 31 (bit 5 cleared) does not settle within 24 cycles: its hold drifts by up to 0.066%, repeat 0.024%.
  Bit 5's 115 fF plate is grounded through 8 units (70 ps at tt, slower at ss) in a window that is shorter at ss,
  so each cycle carries part of the last one's level.
- Final-file runs at ff and ss -40 C were started on R and stopped when this showed up.

## W. R with XK25 at half its bit (m=16) and `en`'s pull-downs at 0.85 um
- ss: lowest -0.105 V; code 31 settles in 3 to 5 cycles; repeat 0.011% (code 32), 0.009% (31); settling <= 9.
  Code 0 34.55%, code 63 65.71%. 31->32 step 0.26% (mean 0.50%).
- ss, 42% input: lowest -0.106 V, repeat 0.020%, settling <= 6; code 0 26.32%, code 63 57.50%.
- Kept as the delivered design (`dcc.sp`).

## Delivered design (`dcc.sp`, `wires_dcc.sp`), `plates` deck at 50% input

`signoff sim build/work/plates/sscg.toml plates --corner X [--at temp=T] --samples 0` (ss from `sscg_W.toml`,
the same netlist before its comments and wire-load names were tidied).

| Corner | Lowest plate, change with c low / ramping / at top (V) | Code 0, code 63 (%) | Repeat (%) | Settling (cycles) |
|---|---|---|---|---|
| tt | -0.119 / -0.111 / -0.110 | 36.18, 64.23 | 0.006 | 2 to 7 |
| ss | -0.103 / -0.104 / -0.105 | 34.55, 65.71 | 0.011 | 3 to 9 |
| ss, 42% input | -0.106 / -0.106 / -0.105 | 26.32, 57.50 | 0.020 | 2 to 6 |
| ff (-40 C) | -0.154 / -0.131 / -0.129 | 39.29, 60.76 | 0.016 | 2 to 6, but 7 holds drift 0.04 to 0.07% over 24 cycles |
| ff, 125 C | -0.126 / -0.127 / -0.117 | 44.24, 55.16 | 0.012 | several holds drift over 24 cycles |
| ss, -40 C | -0.134 at a change (c0), -0.055 steady | no output: stage s's node a peaks near 0.58 V and never trips | - | - |

Today's bank, tt, same deck: -0.323 / -0.137 / -0.516 V; code 0 36.72%, code 63 63.83%; repeat 0.008%
(start hold excluded); code 0 after 31 or 32 drifts 0.028% over its hold.
Steady plates (no change): -0.09 V at tt (set plates as c resets), -0.055 to -0.08 V at ss.

## Held code sweep (`sweep` deck, every code for 6 cycles, changed with c low, duty of the last 2 cycles)

| Corner | Code 0, code 63 (%) | Mean step (%) | Smallest step | Largest step |
|---|---|---|---|---|
| tt | 36.22, 64.24 | 0.445 | 0.183 (31->32) | 0.743 (23->24) |
| ss | 34.60, 65.70 | 0.494 | 0.263 (31->32) | 0.696 (27->28) |
| ff | 39.34, 60.77 | 0.340 | 0.059 (40->41) | 0.861 (33->34) |
| tt, today's bank | 36.76, 63.83 | 0.430 | 0.239 (58->59) | 0.618 (23->24) |

Every step is positive. The sweep's lowest plates at ss (-0.16 V at 0->1, falling to -0.13 V by 7->8) come in its
first 40 ns, 27 ns after the start; the `plates` deck's first change comes at 40 ns and shows -0.09 V there.
Against today's bank at tt the mean step is 3.5% larger and the smallest step 23% smaller. The 31->32 step is the smallest because a cleared bit 5 carries the junctions of 32 wider switches and 16
grounding switches.
