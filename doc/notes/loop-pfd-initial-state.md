# PFD state at the operating point

With the transistor divider in the loop, vctrl fell from 0.70 V to 0.41 V in the first 25 ns, before the first reference edge. The operating point left the PFD's down flip-flop set (fb is high there, and a flip-flop at DC can settle either way), so the pump sank 50 uA from time zero. The loop bench now holds the loop enable low through the operating point, which clears both flip-flops and steers the pump to its dump node, and raises it 4 ns before the first reference edge; the first fb edge is chosen at least 6 ns after any earlier one, so the PFD sees no edge before the reference.
