# Band chosen cold leaving the control range hot

The oscillator's fixed current was mirrored from the bias's beta multiplier, whose current is proportional to absolute temperature over a res_high_po (about +0.29%/K with the resistor's own coefficient). At tt, code 8 at vmid ran at 607 MHz at -40 C against 725 MHz at 25 C, so the ring's frequency moved by about a third from one end of the temperature range to the other. At -40 C no band reached 750 MHz at vmid, and a band found there would have needed a control voltage far below 0.45 V at 125 C.

A second share of the fixed current now comes from a VGS-over-resistor loop inside the oscillator (XMT1 to XMT6). XMT1 runs in weak inversion at 0.1 uA/um, where its VGS falls by about 0.8 mV/K, and that VGS across 54 kOhm of res_high_po sets a current that falls by about 0.19%/K. The diode branch that sets the filtered sink gate takes 12 uA from the bias and 28 uA from this loop. The share was first 16 and 24 uA, which left the ring 6 to 7% faster at 125 C than at -40 C, because the ring's own speed and the controlled current also rise with temperature.

The loop starts from the bias's diode through XMT6 (4 uA), so it stays off while the bias is off. A 1 uA start took 2.5 us, too long for the 2.56 us before the band search. Its dominant pole is 2.1 pF on tb, which gives about 5% overshoot in a standalone start, settled within 1 us of bias enable.

The `vco` bench checks the case at each corner's process and supply. It finds the band that a search at vmid would choose at -40 C, measures that band at 125 C, and does the same the other way round. The figure is the least distance of the 746.25 and 750 MHz control voltages to the ends of the 0.45 to 1.25 V range.

With the reference nearly flat over temperature, the ss corner (125 C) lost the boost that the bias's current used to give it, and the top of the bank at ss fell to 872 MHz against the 900 MHz row, while the bottom at ff (-40 C) stood at 558 MHz against 600. The sink's mirror ratio went from 11 to 12 (XMF1 w = 192) and the controlled current's output mirror from 4.5 to 5.25 times (XMV5 w = 10.5). A larger fixed current raises the bottom of the bank about twice as much as its top, so the controlled current, which is largest at 1.25 V, takes part of the shift.

| Corner | Band found at -40 C | Band found at 125 C | Least margin (mV) | Bank (MHz) |
|---|---|---|---|---|
| tt | 10 | 11 | 283 | 480 to 1065 |
| ss | 3 | 4 | 210 | 406 to 917 |
| ff | 21 | 23 | 279 | 585 to 1237 |

These figures are from the `vco` bench by `signoff sim`, schematic. Before the loop was added, no band reached 750 MHz at vmid at -40 C at tt.
