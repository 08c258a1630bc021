# A d_cosim object under a path with capitals

The loop bench named the modulator's object by its absolute path in `sim_args`. In a clone under a folder whose name held capitals, every loop deck failed with "Unable to open input file" for the same path in lower case, and a mismatch of 14 inputs against 0, because ngspice lowercases the path when it reads the `.model` line. Runs in a lower-case folder never showed it. The bench now copies `modulator.vvp` beside each deck (ngspice runs in the deck's folder) and names it without a folder, and the whole transistor run does the same.
