# Band plates moved by the ring's start kick

With the cleared band plates parked at vmid, a transistor run of the oscillator at band 7 and a fixed 0.85 V at tt ran at 758.5 MHz 20 to 40 ns after the operating point and settled to 756.5 MHz only after about 140 ns, a 0.25% transient. The decks started the ring with `.ic v(xvco.n1)=0`. At the operating point each cleared plate sits at vmid, and when the ring starts its node swings about a mean near 1.1 V, so the plates behind n1 jump by about 1 V (to 1.81 V) and relax through their parks for over 100 ns. Their running level is about 1.3 V, because the park conducts less while the plate is high. The check run of the loop bench lasts a few hundred ns, so it saw a frequency that moved by 2000 ppm.

The loop decks now start the ring without a kick, which it does not need (the first edge comes 1.9 ns after the operating point), and set the starved ground and every band plate to its running level with `.ic`. The levels are the means over the last 30 ns of the bench's own oscillator run in the lock band at the lock voltage. Without the kick but with the plates left at vmid the same run rose from 747.7 to 756.4 MHz over 70 ns, so both parts are needed.
