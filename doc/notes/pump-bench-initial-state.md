# Pump bench start with a flip-flop set

The first pump bench held the loop enable high from the operating point. At ff, mismatch sample 2, the operating point left the up flip-flop set, so the pump sourced from time zero until the first fb edge. The first run read 805 fC for a pulse pair that should give about 1 fC, the secant step moved fb 11 ns ahead of ref, and from there the PFD paired each reference edge with the next fb edge, which kept the up pulse 16 ns long. The bench printed -11.4 dBc with 928 fC of net charge per cycle. The bench now raises the loop enable 1 ns into each run, as the loop bench does, so both flip-flops start cleared and the first edge after it decides the pairing. Every sample at tt, ss and ff now reads below -87 dBc.
