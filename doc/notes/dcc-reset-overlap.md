# Lowest codes compressed by a late reset

With stage s reset from the third input inverter, its node was still above threshold when stage r fired at code 0, and the latch held out high until the reset ended, so the lowest codes gave steps near 0.29% against 0.36% above them. Stage s is now reset from the first input inverter, one stage ahead of stage r's ramp, and bit 0 weighs the same as the others.
