# Oscillator attempts at the crossings

These attempts address the two oscillator cases left open at the crossing corners: the supply-ripple spur (row `vco_ripple_spur`, at most -35 dBc) at `ss_cold`, `ff_rc_high` and `ss_rc_low`, and the drift after release (row `vco_drift`, within 50 ppm/us) at `ss_rc_low`. Every run is on the schematic with estimated wire loads, working tree on top of f0144ee. Whole testbenches ran through `signoff sim tools/crossings.toml BENCH --corner X --samples 0`. The ripple-only decks are scratch copies of the `vco` testbench's lock deck at `ss_cold` (code 4 at 0.805 V, 24.5 ps steps, 57.5 ns), changed in one element at a time, and are not kept in the repository.

## Attempt 0: the present oscillator

| Figure | Value |
|---|---|
| `vco` at `ss_cold`: spur, old reading (dBc) | -31.72 |
| `vco` at `ss_cold`: DC supply sensitivity (MHz/V) | 675.7 |
| `vco` at `ss_cold`: CPU minutes | 4.1 |
| ripple-only deck at `ss_cold`: spur, old reading (dBc) | -31.65 |
| the same deck without ripple, old reading (dBc) | -35.61 |
| the same pair, tone fitted to the difference of paired edges (dBc) | -35.24 |

The spur reading of the testbench held the ring's settling from its start (see the note on the ripple spur read from the ring's own start). The tone on vdd was 9.99 mV, on vgnd 10.15 mV (3 degrees ahead), on vmid 3.6 mV, on nv 0.18 mV and on gf 0.05 mV.

## Attempt 1: where the ripple enters (ripple-only deck, `ss_cold`)

Each case moved part of the circuit to a clean supply or held a node, which no chip can do. The spur is the tone fitted to the difference from the same deck without ripple.

| Case | Spur (dBc) |
|---|---|
| present | -35.2 |
| bias generator on a clean supply | old reading -30.1 (no clean pair run) |
| vmid held by a source at its level | old reading -30.1 (no clean pair run) |
| the oscillator's current sources and mirrors (XMB1, XMB2, XMT3 to XMT6, XMV2, XMV3) on a clean supply | -35.6 |
| the ring's pull-ups, the level restorer and the vgnd decoupling on a clean supply | -43.5 |
| ring n-channel bodies on vgnd | -34.0 |
| no drain junction on the ring's n-channel devices | -35.3 |
| XMF1's drain junction halved, as with shared drains | -35.8 |
| no drain junction on XMF1 | -36.5 |

The spur comes through the ring's own supply, not through the bias or the current sources.

## Attempt 2: more decoupling from vgnd to vdd

The decoupling was swept in the ripple-only deck (see the note on the ripple spur read from the ring's own start): 3.0 pF gave -36.3 dBc, 4.2 pF -37.1, 6.3 pF -39.8 and 8.4 pF -42.6. With 6.3 pF (XCD1 to XCD3) the whole testbenches gave:

| Figure | Before | 6.3 pF |
|---|---|---|
| `vco` at `ss_cold`: spur, clean-run reading (dBc) | -35.2 (ripple-only deck) | -40.39 |
| `vco` at `ss_cold`: highest band (MHz) | 933.6 | 857.8 |
| `vco` at `ss_cold`: local gain at lock (MHz/V) | 241.5 | 518.7 |
| `vco` at `ss_cold`: temperature margin (mV) | 209.8 | -4717 |
| `vco_start` at `ss_rc_low`: drift (ppm/us) | 50.3 | -0.97 |
| `vco_start` at `ss_rc_low`: start error (%) | 0.011 | 0.011 |

The decoupling mends both cases in the circuit, but the `vco` testbench cannot judge it. Each band point starts from the operating point with vgnd kicked to 0.4 V and counts four periods from 1.5 ns, while vgnd settles with a time constant of the decoupling over the ring's conductance. Over the first four periods at `ss_cold` the ring read 731 MHz with 2.1 pF against 753 MHz settled (3% low), 687 MHz with 4.2 pF and 657 MHz with 6.3 pF. The band, gain and temperature figures then come from the settling, not from the ring. Moving the counts later costs CPU in every point. A count of the settled ring would also read the present bands higher, by 3% at `ss_cold`'s lock band. If the lowest band moved as much, it would pass the 600 MHz row at ff (585.4 MHz) and at `ff_hot` (588 MHz); this was not run. The decoupling was therefore kept small enough for the band count (attempt 4), and the band count is left as an open case.

## Attempt 3: a fourth filter capacitor

XCF4 (6 pF, as XCF1) raised the bias filter from 18 to 24 pF, to slow the ramp that the pumped gate current makes on gf. The decoupling stayed at 2.1 pF. The first three columns are from `tools/crossings.py`, the last from the testbench script run on the netlist of that run with XCF4 removed, to repeat attempt 0 at `ss_cold`.

| Figure | `ss_rc_low`, 24 pF | `ss_cold`, 24 pF | `ff_rc_high`, 24 pF | `ff_hot`, 24 pF | `ss_cold`, 18 pF |
|---|---|---|---|---|---|
| drift after release (ppm/us) | 39.2 | 46.1 | 28.2 | -8.4 | 11.7 |
| start error (%) | 0.016 | 0.033 | 0.008 | 0.004 | 0.063 |
| filtered gate at release against its settled level (%) | 0.020 | 0.007 | 0.006 | 0.002 | 0.019 |
| CPU minutes | 5.6 | 4.9 | 6.6 | 6.1 | 4.5 |

At `ss_rc_low` the gate still rose by 19 uV/us after the release, against 22 uV/us with 18 pF. At `ss_cold` the frequency was still rising when settle fell and went on rising for about 0.15 us after it, so the drift there rose from 11.7 to 46.1 ppm/us. The filter was therefore left at 18 pF. The `ss_cold` drift at 18 pF was 4.1 ppm/us in the earlier crossing run of the same netlist, so that figure moves by several ppm/us from run to run.

## Attempt 4: 3.1 pF of decoupling

XCD1 was enlarged from 32 by 32 um (2.1 pF) to 39 by 39 um (3.1 pF), with the filter at 18 pF. In the ripple-only deck at `ss_cold` the spur was -36.3 dBc against -35.2, and the first four periods after the kick read 724 MHz against 731 MHz with 2.1 pF. The `vco_start` testbench script, run on the netlist of attempt 3 with XCD1 enlarged and XCF4 removed, gave at `ss_rc_low` a drift of 20.2 ppm/us, a start error of 0.011% and a gate error at the release of 0.013%, in 5.1 CPU minutes. This is the change kept. Through `tools/crossings.py` the drift was -13.2, -12.6, 29.1 and 22.6 ppm/us at `ss_cold`, `ff_hot`, `ff_rc_high` and `ss_rc_low`, and the spur -35.6, -42.6, -41.0 and -31.5 dBc. At `ss_rc_low` the spur is the ring's, not the start's, and it still misses the row. The band count after the kick cost the highest band at `ss_cold` 16 MHz (918 against 934) and raised the largest local gain there from 267 to 369 MHz/V. Every figure is in the crossings page.

## Attempt 5: more decoupling at `ss_rc_low` (ripple-only deck)

The same ripple-only pair was run on the `vco` testbench's lock deck at `ss_rc_low` (code 17 at 0.786 V) from attempt 4's run, with XCD1 at one, two and three times 3.1 pF.

| Decoupling | Spur against the clean run (dBc) | Tone on vgnd (mV, vdd 10 mV) |
|---|---|---|
| 3.1 pF | -31.3 | 9.0 |
| 6.2 pF | -33.4 | 12.5 |
| 9.3 pF | -35.4 | 15.8 |

At `ss_rc_low` more decoupling gains only about 2 dB for each 3.1 pF, and the tone on vgnd grows past the tone on vdd, so vgnd's response to the supply peaks near 37.5 MHz there. Decoupling alone does not mend this crossing. The case stays open.
