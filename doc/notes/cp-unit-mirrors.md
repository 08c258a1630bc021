# Pump mirror ratio off by 10%

With the up source drawn as one PMOS five times the unit's width and the sink as one NMOS five times the unit's width, the DC sweep gave 45.6 uA up and 55.2 uA down at tt, a 19% mismatch, although the replica held its own node at out. The kit model's current does not scale linearly with w (a 5x wider NMOS at L = 1 gave 5.50 times the current, a 5x wider PMOS at L = 0.5 gave 4.53 times), so the replica's unit ratio did not carry over to the main branch. Every source and sink is now five separate unit devices, and the replica is a copy of the main branch, which brings the mismatch to 0.01% at tt.
