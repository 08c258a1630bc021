# Double fb edges through the adc_bridge

With 2 ns fb edges in ngspice, modulus.log counted two rising edges for every fb cycle and the modulator stepped twice. An adc_bridge drives the unknown state while its input is between in_low and in_high, and in Verilog both 0 to x and x to 1 are rising edges. The d_cosim wrapper now keeps the last known level of each input bit, which also gives the bridge hysteresis, and the smoke deck uses 500 ps edges so that the case is exercised on every run.
