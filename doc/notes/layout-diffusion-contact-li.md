# li short of the diffusion contacts

The first transistor primitive ended each source and drain li strip flush with its outer licons when a column held more than one, and both DRC decks reported li.5 (li must extend 0.08 um past a licon on two opposite sides). Every li strip now extends 0.08 um past the top and bottom licons of its column.
