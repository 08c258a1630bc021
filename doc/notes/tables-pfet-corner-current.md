# PFET current at full gate drive over corners

A check that every device carries more current at ff than at ss with |vgs| = 1.8 V failed for PFETs of 0.3 um and longer. At that gate drive the long PFETs sit near their zero-temperature-coefficient bias, so the threshold drop at 125 C cancels the mobility loss and ss (125 C) matches ff (-40 C) within a few percent. The corner check now compares 0.15 um devices and the inverter delays, which run at the corner's own supply.
