# Clock groups would have removed the crossing bounds

The two clocks are asynchronous, and a set_clock_groups -asynchronous was the first choice for saying so. In OpenSTA a set_max_delay between clocks of different asynchronous groups is ignored, because a path delay is only applied where the source and target clocks are in the same group. The Gray count of fb would then have crossed into the reference domain with no bound on the skew between its bits.

The constraints therefore declare no clock groups. Every path between ref and fb has a max delay of one fb period with the clock latency left out, and a false path for hold, so the clocks are still treated as asynchronous while the Gray bits, the synchronised mode bits and the held profile value keep a bound.
