# PFD output skew with the pump's gate loads

With unit-sized output inverters and the pump's real gate loads (about 10 fF on up, 3.5 to 4.5 fF on upb, dn and dnb), up and upb edges were 26 ps apart at tt, against the 20 ps allowed. The up output drives the larger NAND that balances the pump's up and down charge, and a unit inverter's delay changes by 25 ps between 5 and 10 fF (tables/inverter_tt.csv). The output drivers now end in 2/4 um inverters fed by a 1/2 um inverter and a 0.75/1.5 um pass gate, which gives 16.7 ps (up) and 7.9 ps (dn) at tt.
