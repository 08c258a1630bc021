# One d_cosim instance a deck

The first behavioural divider ran as a second d_cosim instance beside the modulator, and ngspice could not run the pair. Two Icarus instances stop with "This VVP simulation has already run and can not be reused", and any two instances (Icarus with Verilator, or two Verilator libraries) end in a segmentation fault after "Duplicate value 1 in cm_irreversible()". The behavioural divider is now built from XSPICE flip-flops and lookup tables, so the modulator is the only d_cosim instance in a loop deck.
