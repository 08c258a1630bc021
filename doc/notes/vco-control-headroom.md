# Oscillator gain lost at the top of the control range

The controlled current flattened above about 1.05 V at the ss corner, where the ring reached only 106 uA of controlled current at 1.25 V against 123 uA at tt. The V-to-I's PMOS load (w = 4, L = 1) needed a VSG of about 1.35 V at 25 uA, which at a 1.71 V supply left the V-to-I NMOS in triode once its source rose with the control voltage.

The load is now w = 40, L = 0.5 (about 1 uA/um, VSG near 1.07 V at tt), which keeps the V-to-I saturated up to 1.25 V at 1.71 V.
