# Arrayed devices carrying one device's mismatch

In the first mismatch samples the code that trims a 50% input moved by up to 9 codes from 32 (about 2.4% of duty at ff), and one ff sample reached only +5.8% at code 63, so a 42% input ended at code 63 with 47.8% and `trim_fail`. The kit's models scale each device's mismatch by 1/sqrt(w l mult), and the corrector's arrays were written with `m` alone. Each array therefore drew one random offset of the size of a single finger and applied it to all its copies, so the 52 fingers of a ramp's current source mismatched like one 1 um by 0.15 um device. Every arrayed device and capacitor in the corrector now carries `mult` equal to its `m`.
