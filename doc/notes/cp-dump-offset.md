# Dump buffer offset at the ends of the range

With short-channel input pairs and loads (L = 0.15 um), the dump buffer's output sat 40 to 56 mV away from out at 0.45 V and 1.25 V. The source and sink drain nodes swing by that much each time a switch moves them between dump and out, so 300 ps pulses at zero phase error left a net 1.1 to 2.2 fC a reference cycle on out. The NMOS pair was lengthened to 0.5 um, the PMOS pair and its loads to 0.3 um and the NMOS loads to 1 um, which cuts the offset to 12 mV or less at every corner.
