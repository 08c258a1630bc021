# Jitter with spread on is two to three times the limit

With spread on, the `model` bench prints `rj_spread_ps` of 29.8, 18.0 and 44.5 ps at tt, ss and ff, against the 15 ps that the specification sets for integrated jitter. The modulator's quantisation through the loop gives 28.4, 15.6 and 43.5 ps of it, and the device sources 8.9 to 9.4 ps. The closed loop's -3 dB bandwidth of 1.8 to 2.5 MHz passes the MASH 1-1-1's noise, whose output phase density rises as f^4 up to that corner, so the widest loop (ff) is the worst. The drawn pump's higher gain near zero error (59 uA against 49.5 uA for long pulses at tt) adds about 2 ps at tt.

Halving the loop's gain cuts the modulator's share to 6.5 to 13 ps, but the ring's own noise is then less suppressed and the integer-mode jitter rises to 14 to 16 ps, so the loop alone does not meet the limit. A loop near 1 MHz at every corner together with a quieter oscillator is needed ("Jitter with spread on: loop study"). The circuits are not changed yet.

Figures: `signoff sim signoff/sscg.toml model --corner X --samples 0` at tt, ss and ff, working tree on top of f0144ee, PFD and pump extracted; the loop variants from `python3 -m model.study` on the same tree.
