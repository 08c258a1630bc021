# Loop enabled just ahead of a lagging fb edge

The settling run used to start with fb lagging the first compared reference edge by 1 ns and raised the loop enable from a source 4 ns before that edge. With the whole logic in the deck, `loop_en` comes from the sequencer's register and reaches the PFD some 0.4 ns after the reference edge on which the logic enters lock detection (0.12 ns to the change in the first deck's `logic.log`, then d_cosim's 100 ps output delay, the bridge's 100 ps edge and the kit buffer). The fb edge of that same cycle lags its reference edge by the same 1 ns, so it would have reached an enabled PFD first, and the loop would have started from an error of about -25.7 ns instead of +1 ns. This was found from the edge times of the deck before the lagging start was run.

The settling run now starts with fb leading by 1 ns (`CLOSED_START_ERROR`), so the fb edge before the enable falls while the PFD is still held in reset, and the first edge that the PFD sees is the 1 ns lead. The chip can meet the same race whenever lock detection begins, since the sequencer raises `loop_en` just after a reference edge whatever the ring's phase. There the first cycle starts from an error of up to one reference period, which the acquisition corrects.

Turned round, the start overshoots to the other side and its tail settles toward the same small positive error, so the largest error over the lock window grew: 37.5 ps at tt (`logicloop/loop-tt-first`, against 20.2 ps with the lagging start in `loopcpu/loop-tt`) and 66.9 ps at ss (`logicloop/loop-ss-single`, against 32.4 ps in `loop/loop-ss1`), all on the filter of 45 pF and 2.5 pF, against the 100 ps of the lock rows. The settling run's deviation after the divide step moved by 8 ps at most at tt and 18 ps at ss.
