# Clock check threshold in the preset deck

The first run of the preset deck failed on the clock-period measures because a `{vdd/2}` expression in a `.control` block is not evaluated by ngspice. The bench now writes the threshold into the deck as a number taken from the corner's supply.
