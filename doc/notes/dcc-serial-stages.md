# Trim steps growing with the code

The first corrector put two starved inverters in series, the trim bank on the first and a fixed load on the second. The trim node's fast fall started from whatever voltage its slow rise had reached, which dropped with the code, so the other edge moved too and the step grew from 0.21% at code 0 to 0.37% at code 63 at tt. The corrector now has two starved ramps in parallel that set and reset a latch, each fully discharged before it starts, and the code moves the falling edge alone.
