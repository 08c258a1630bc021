# Settled one-code steps spread widely

The corrector's one-code steps were once put down to the first cycle after a code change. With each code held for four cycles and the third and fourth averaged, and again for sixteen cycles with the last four averaged, the steps at tt repeat within 0.07%, from 0.07% (codes 27 to 28) to 0.59% (codes 35 to 36) at a 50% input, against a mean of 0.33% in that run. The same change of the low bits gives both extremes with bit 5 clear and with it set, so the bank's static weights do not explain it, and the cause is not yet known. The largest settled step, not the mean step, is therefore judged against the 0.5% limit (row `dcc_step`).

Figures: scratch runs at tt, working tree on top of ede35ab, codes 24 to 40 held four and sixteen cycles.
