# Reference buffer noise counted through its second inverter's gain

The model bench first took the reference path's noise from the whole kit buffer held at its switching point, its output noise over the reference edge's slew. At tt that gave 9.92 urad/rtHz at 1 kHz. Held that way, the buffer's second inverter amplifies the first one's noise by its small-signal gain at the switching point, which is far larger than the ratio of the two edges' slews. In a switching edge the first inverter's noise shifts its own crossing by its voltage over its own slew, and the second inverter passes that time shift on unchanged.

The bench now takes every gate stage on the edge paths apart: its input is held at its switching point by a noiseless source (an internal node of the cell where the stage sits inside one), its own output noise is read there, and the edge's slew at that node comes from the pump run or the divider run. The shares add in power. At tt the buffer's two inverters give 0.318 and 0.286 urad/rtHz at 1 kHz (slews 29.2 and 16.4 V/ns), so the reference path fell by about a factor of 9 in amplitude. The PFD's flip-flops (clocked AOI and output NOR, opened at the state before a reference edge, both flip-flops counted) and the divider's last cell (the two inverters behind its modulus latch, which drive fb) are measured the same way.

A stage held at its switching point still integrates its white noise over its own output bandwidth, which a passing edge does not, so these shares remain upper bounds.
