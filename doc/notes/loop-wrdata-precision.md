# Repeated times in the loop record

The first loop record failed to load because its time column was not strictly increasing. ngspice writes nine significant digits by default, and near the XSPICE events it takes steps of a few femtoseconds, which print as the same time at 1.5 us. The loop decks now set `numdgt=15` before `wrdata`.
