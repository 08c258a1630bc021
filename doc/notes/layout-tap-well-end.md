# PFD rail taps at the ends of the well

The first PFD row drew its n+ tap strip to the very ends of the row, where the nwell also ends, and Magic's full rules reported 16 places of "N-well overlap of N-tap < 0.18um (diff/tap.10)" at the row's two outer ends. Each stretch of the row now stops both tap strips 0.18 um short of its ends, while the rails' li and met1 still run through, so abutting stretches keep one continuous rail.
