# Trim range short at ff

With 2.6 fF units the code sweep at a 50% input reached only +7.9% at code 63 at ff, and the search at a 42% input ended at code 63 with the comparator still low, which the logic reports as `trim_fail`. With 3.0 fF units the range at ff was -10.2% and +9.3%, which left little for the mismatch between the two ramps. The units of the bank and of stage s's fixed load are now 1.15 um square (3.5 fF), and the trip inverters of both ramps are three times their first size. In six mismatch samples at ff the range is then -9.9 to -11.6% at code 0 and +9.0 to +12.0% at code 63, and the mean step is 0.31 to 0.36% of duty.
