# Dump buffer offset at the ends of the range

The first dump buffer was a one-stage complementary transconductor with short-channel pairs and loads (L = 0.15 um), and its output sat 40 to 56 mV away from out at 0.45 V and 1.25 V. The source and sink drain nodes swing by that much each time a switch moves them between dump and out, so 300 ps pulses at zero phase error left a net 1.1 to 2.2 fC a reference cycle on out. Longer devices in the same stage only brought the offset to 12 mV, which still left 0.6 to 1.6 fC. The buffer is now the replica's amplifier followed by a class-A output stage (a 60 uA PMOS source and an NMOS common-source device, Miller compensated), which holds the dump within 3.2 mV of out from 0.45 to 1.25 V at every corner, idle or with either source held on.
