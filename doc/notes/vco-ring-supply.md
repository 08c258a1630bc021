# Oscillator ring fed from the wrong rail

The first ring was fed from a PMOS current source at its top (vring), with the pull-downs on vss. With an ideal 400 uA feed, vring rose to about 2 V, above the 1.8 V supply, and the ring ran at a third of its expected frequency. At L = 0.3 um the kit's pfet_01v8 has a threshold near 0.95 V (tables/pfet_01v8_tt.csv, VGS at zero overdrive), and its body on vdd adds to it, so the pull-ups need more than the supply can give once a current source sits above them.

The ring is now fed from below. The pull-ups sit on vdd, the pull-downs on a node vgnd that the fixed and controlled NMOS sinks draw from, and vgnd settles at 0.3 to 0.5 V over the corners. With an ideal sink the ring's frequency then follows I/(3 C V) and changed by under 2% from tt to ss to ff.
