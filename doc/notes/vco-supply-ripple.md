# Oscillator spur from supply ripple

The ring's pull-ups sit on vdd and its starved ground (vgnd) was decoupled by 2.1 pF to vss. With a 10 mV peak ripple at 37.5 MHz on vdd, fed through 1 Ohm, the decoupling to vdd gave a sideband of -33.6 dBc at tt (code 8 at its lock voltage), against the project's own limit of -35 dBc. With the nv capacitor described below in place, moving the decoupling back to vss gave -21.8 dBc. vgnd follows vdd through the ring's pull-ups whatever its decoupling, but with the capacitor to vss it lags, and the ring's own supply then carries the ripple.

The decoupling therefore returns to vdd. What was left at -33.6 dBc came mostly from the controlled current. The V-to-I's output mirror (XMV3, w = 40) has its drain junction to its n-well on vdd, and that junction put 0.8 mV of the ripple on the sink's gate (nv), which XMV5 copies into vgnd at the mirror's ratio. A 1.8 pF MIM capacitor from nv to vss (XCV1) cut the ripple on nv to 0.2 mV and the spur to -36.4 dBc at tt, before the bank was re-centred.

XCV1 puts a pole near 12 MHz in the V-to-I, which adds about 6 degrees of phase lag at the loop's highest crossover (1.23 MHz at ff) and 3.5 degrees at the lowest (0.73 MHz at ss). The loop's margin must be checked with it.

A larger decoupling capacitor to vdd (4.1 pF) did not help (-36.1 dBc with XCV1). The remaining spur, about -37.7 dBc with nv held still, was not traced further.

The spur is measured by the `vco` bench from the output's rising edges. The time error left after a straight line and a parabola are removed is fitted with the ripple tone, and the sideband is J1(beta)/J0(beta) below the carrier, where beta is the fitted phase deviation. The error is now taken against a run without the ripple from the same start, because the ring's own settling read as a spur (see the note on the ripple spur read from the ring's own start), so the figures below are of the earlier reading. The same bench measures the DC supply sensitivity at the lock point from runs at the supply plus and minus 50 mV.

| Corner | Spur (dBc) | DC supply sensitivity (MHz/V) |
|---|---|---|
| tt | -37.4 | 173 |
| ss | -37.6 | 225 |
| ff | -41.1 | 157 |

These figures are from the `vco` bench by `signoff sim`, schematic, at each corner's lock band and voltage.
