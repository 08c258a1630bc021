# A late modulus was read as the old one

Two divider runs at tt put p's last edge 0.05 ns and 0.10 ns ahead of the chain's first read after fb, which is the first cell's clock edge that ends its modout pulse, 4.63 ns after fb at 1.5 GHz. They miscounted 7 and 4 of 12 periods. Every miscount was a rising p0 that the TSPC cell took as 0. With the edge 0.14 ns ahead, every period counted right. p0 reaches the count flip-flop through a NAND with a minimum NMOS stack, and the flip-flop's first stage must settle before the clock rises, so the chain needs about 0.1 ns of setup on p0 at tt.

The divider testbench now places the late end of the window 0.25 ns ahead of the first read, which leaves room for the slower corners and is still 3.79 ns after fb at ff and 1.75 GHz. The logic must keep p inside 3 ns of fb.
