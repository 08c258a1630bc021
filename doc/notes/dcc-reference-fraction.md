# Corrector range spread by the ramp's trip point

With vref at 0.6 of the local supply, the unit current was held to C vref f at every corner, but the range still spread from 16.8% of duty (code 0 to 63) at ff and 125 C to 38.1% at ss and -40 C (scratch runs). Each ramp falls from the local supply until the PMOS of the following inverter turns on, so its swing is about one PMOS source-gate voltage, which moves by about half a volt between those two corners, while a fixed fraction of the supply does not move with it.

vref is now the source-gate voltage of a PMOS diode at 10 uA, so the unit current follows the ramp's swing. The range then measured 26.7, 28.4, 25.1 and 25.6% at tt, ss, ff and ff at 125 C. At ss and -40 C it stayed at 37.1%, because the switches that fill the capacitor from r can no longer pass r's level fully there (see "Corrector range at ss and -40 C" in the attempts on the corrector stage).

A current-source-loaded NMOS trip detector, tried in place of the inverter, let the ramps trip lower and stopped the output at code 63 at ss, at ss and -40 C and at ff and 125 C, so it was not kept.
