# Short PFET in weak inversion

The weak-inversion check of the kit tables failed for the 0.15 um PFET at tt, which gives a gm/ID of only 14.9/V at |vgs| = 0.3 V. The kit's model for that length has a subthreshold swing near 160 mV/decade (the 1 um wide device shows the same), so this is the model and not a fault in the sweep. The check now applies to the PFET from 0.3 um up, and you should expect poor weak-inversion efficiency from minimum-length PFETs.
