# Oscillator drift after the operating point

A whole transistor run of the loop at tt (1.5 us of settling, 1.5 us of hold, 51 CPU minutes) settled to a steady phase error of 237 ps, over the 100 ps of the lock rows, while vctrl climbed by 9 mV/us. The loop was tracking a frequency ramp, and a type-II loop tracks a ramp with a constant phase error. The ramp came from the oscillator's bias filter. A DC sweep of the filter's 176 um sink shows no gate current in the kit's model, so the offset of the filtered gate (gf) from its diode (gn) at the start was the charge moved onto gf as the ring started, decaying through the 3.6 MOhm, 6 pF filter (21.6 us). Once running, the ripple on the starved ground pumps charge into the sink's gate (2.2 nA averaged at ss), and the plates behind switched-off band bits float and charge. A run of the oscillator alone at a fixed 0.835 V showed 750.1 MHz at 50 ns falling to 749.4 MHz at 550 ns; at ss the frequency rose instead, by 0.17% over 400 ns.

The oscillator now has four times the decoupling on its starved ground and a 1.9 MOhm, 12 pF filter, which cut the drift after settle falls to 107 ppm/us at tt, 231 at ss and 74 at ff (oscillator runs outside signoff). The floating band plates remain, and are on the pending list. The loop bench's two-run method does not see the drift, because its settling run uses the fitted behavioural oscillator and its check run lasts only ten reference cycles. To keep the fit true over the check run, the bench reads the fitted frequencies from 40 ns to 240 ns after the operating point rather than in the first 40 ns.
