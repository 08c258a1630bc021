# Bank plates parked at vmid

Parking each cleared bottom plate of the trim bank at vmid, as the oscillator's band plates are (a long NMOS, w = 0.42, L = 5, gated by the inverted bit), made the duty depend on the code history again. With the code latched while c is held low and the per-reset discharge switches removed, the same code gave duties up to 0.32% apart at tt, no code settled within 24 cycles, and the plates reached 2.39 V and still dipped to -0.27 V.

The park only sets the plate's mean. The plate follows c at about 0.93 of its 0 to 1.8 V swing, so it sits near vmid less 0.93 times c's mean, a level that depends on the code and the input's duty and settles through the park's resistance and the bit's capacitance (28 ns for bit 5 at 250 kOhm). The ring's nodes swing about their own mean, which is why the park works in the oscillator. The corrector keeps its plates grounded in each reset. A timed grounding window with the code latched inside it brought the lowest plate to -0.10 to -0.15 V, still short of -0.1 V, and is recorded in `doc/attempts/plates.md`.

Figures: scratch decks at tt, working tree on top of ede35ab, codes changed at three phases of the cycle and held 24 cycles.
