# Filtered sink gate shifted by the ring's start

A transient started from the operating point ran about 9% fast and drifted for tens of microseconds. At the operating point the three ring nodes sit at their balanced level and draw enough current to pull vgnd to about 40 mV, so the large fixed sink (w = 176, L = 1) is in triode. When the ring starts, vgnd rises to about 0.4 V and the sink's gate charge moves, shifting the filtered gate by about 20 mV on the first filter's 6 pF. Through the filter resistor that error decays with the filter's time constant of about 22 us.

In the loop this is taken up by the bypass, which is on while the ring starts during bias start and preset. If your testbench starts from an operating point, start vgnd near its running level (`.ic v(xvco.vgnd)=0.4`, with a kick such as `.ic v(xvco.n1)=0`) or hold `settle` high for about 0.5 us before you measure.
