# Frequency error of the behavioural oscillator

The first behavioural oscillator was a pair of integrators with amplitude control, and with the trapezoidal rule at 50 steps a cycle it ran 0.13% slow (749.0 MHz for 750 MHz). A fitted oscillator that far off would hand the transistor check run a filter voltage 5 mV wrong, which the loop must then pull in at about 35 ps a reference cycle. The stand-in now integrates its phase in cycles on a capacitor and takes the sine of that, which the trapezoidal rule integrates without error at any step; a 6 us run at 26.7 ps steps gives 760.000 MHz for 760 MHz.
