# Corrector output duty of 12% at ss and -40 C

With 2 um PMOS pull-ups on the ramp nodes and 1 um PMOS in the inverters that follow them, the corrector gave 9 to 14% duty at code 32 at ss and -40 C (scratch run, 43.3% input). At 1.66 V the PMOS threshold there is about 1.2 V, so each pull-up took about 400 ps to restore its ramp node, and the next ramp started before the node had risen.

The pull-ups are now 6 um, and the inverters after each ramp node and the output driver were widened. At code 32 the output then gave 45.4% from a 43.3% input at ss and -40 C.
