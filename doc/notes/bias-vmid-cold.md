# vmid buffer at slow, cold and low supply

At ss, -40 C and 1.71 V the unloaded vmid buffer had a loop phase margin of -20 degrees and rang after the preset was released. Its push-pull output stage idles where VSG plus VGS equals the supply, which falls to 1.4 uA there, so the Miller zero moved into the right half-plane near the crossover. A fixed 20 uA sink on vmid now keeps the output stage's gm, and the nulling resistor is 5.2 kOhm, which gives at least 96 degrees unloaded and 62 degrees into the preset load at the corners and crossings.
