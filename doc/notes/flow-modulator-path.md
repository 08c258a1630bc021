# The modulator's datapath missed 81 MHz

The first pass of the flow timed every fb path at 81 MHz and found the modulator 7.9 ns short at the slow corner after placement (worst endpoint p[2]). The profile count goes through the multiplication by the step, then three chained 24-bit additions and the correction sum, all within one fb cycle, which is about 20 ns at ss and 1.60 V.

These paths only carry data in fractional mode, which starts once the loop is closed on the band found, so fb is then within a few percent of 37.5 MHz. During the band search the accumulators are held clear and p is held at 4. The constraints now give the paths from the profile count and the accumulators to the accumulators and p two fb periods (24.7 ns), which is still shorter than the 26.7 ns of lock. With that, the placed design had 1.3 ns of setup slack at the slow corner. The RTL was left unchanged.
