# Band curve flattened by stepping the control voltage

The model bench first measured the lock band over the control range in one transient, stepping vctrl every seven periods. Once the oscillator's control path gained its 1.8 pF pole on nv (near 12 MHz), that run read band 7 at tt as 697.8 MHz at 0.85 V, against 763.7 MHz at vmid in the band table, and the whole curve looked flat: the controlled current was still settling when each count began. The bench now runs one transient from the operating point for each control voltage, where nv starts settled, and the curve reads 761.5 MHz at 0.85 V. The gain points at the lock voltage plus and minus 50 mV are run the same way.
