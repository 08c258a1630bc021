# Trim range short at 125 C

The dcc_temperature testbench searches at -40 C and at 125 C at each corner's process and supply, with 42% and 58% inputs into 150 fF (working tree on top of ede35ab, corner runs at tt, ss and ff). At 125 C the range does not reach either input at ff: the 42% input ends at code 63 with 45.95% and the 58% input at code 0 with 52.34%, both as the logic's `trim_fail`. At tt the 42% input ends at code 63 with 49.96%, where the comparator still reads the output as below half, so the search also ends as `trim_fail`. Each ramp runs on 52 times the bias current, which rises 0.29%/K, so a code's delay at 125 C is about a third shorter than at -40 C (design review, R20), and at ff and 125 C the units of the bank no longer span the input range.

A code found at one end and held at the other moves the duty by about 3.5 to 7.5% (at tt, the 58% input's code found at -40 C gives 53.6% at 125 C, and the one found at 125 C gives 42.7% at -40 C). Tracking brings it back within 0.7% where the range allows, after up to 17 decisions. At ss a 58% input at code 63 at 125 C held the output high, and 20 decisions of tracking brought it only to 64.3% at code 45.

The testbench now searches at -40 C only. It holds the code found there at 125 C and tracks for at most 12 decisions, then holds the code reached at 125 C back at -40 C and tracks again (working tree on top of 5f94da0, corner runs). At tt the 58% input goes from code 17 (53.5% held) to code 7 without settling, at 50.5%. At ss both outputs stop at -40 C, so both searches end at code 63, and at 125 C the 58% input holds the output high at code 63 and reaches only 68.2% at code 53. At ff the 42% input tracks from code 58 to code 63 and the 58% input from code 9 to code 0 at 125 C, both as `trim_fail`, at 45.9% and 52.6%.

Not fixed yet. The range needs to cover 42 to 58% at 125 C at ff, either with more range or with ramp currents that do not rise with temperature.
