# Bank plates pushed below ground

In the first dcc testbench runs the corrector's bottom plates went as low as -0.34 V at tt and -0.45 V at ss over the whole run. A cleared plate rides up with c to about 1.45 V while its ramp runs, and its discharge switch, gated by x1 like c's reset, turned on while c was still falling. The plates are now grounded through two switches in series. The one at the plate is gated by x1, so it still isolates the plate as the ramp starts, and the one to vss is gated by x3, two inverters later, once c has fallen.

The first try put the x3 switch at the plate and the x1 switch at vss. x3 falls about 250 ps after x1, so every cleared plate stayed joined to its switches' middle node through the start of each ramp and added that node's capacitance to c. The low codes were compressed (code 0 gave 47.2% instead of about 39% at a 50% input at tt), and the order was swapped.

Over the code sweep, where every change is made while c is held low, the lowest plate now sits at -0.21 V at tt, -0.29 V at ss and -0.15 V at ff in the corner runs, and at -0.32 V in the worst ss sample. The earlier figures also covered the search, whose code changes come at any phase of the cycle, so the two are not measured alike. A bit cleared while c is high leaves its plate at ground with c near the supply, and the next fall of c pushes that plate to about -0.7 V once. The logic's code changes do the same on the chip, once a change.
