# Smooth input source scatters single cycles

The dcc testbenches drive the level restorer from a source shaped like the ring's node n1. A behavioural source with smooth edges, which sets no breakpoints, ran the trim search deck in 155 CPU seconds at tt against about 200 with a pulse source of the same edges. In the code sweep it scattered the duty of single cycles at one code by up to 0.53% at tt, against 0.004% with the pulse source, so the settled steps could not be told from the scatter. Without breakpoints the time steps no longer fall at the same points of every cycle, as the 50 ps step limit did before (see the note on the cycle duty disturbed at each reference edge). The testbenches use the pulse source.
