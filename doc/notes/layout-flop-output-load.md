# Unequal wiring on the two flip-flop outputs

The first PFD row placed the both-high NAND at the left end of the reset logic. qup reached it from the left edge at once, while qdn crossed the whole reset logic from the right edge, partly under the delay capacitor's plate. Magic's extraction of the PFD half (`signoff extract` on a scratch configuration with `pfd` as its cell) gave 8.46 fF of wiring on qup and 10.15 fF on qdn. The NAND now sits between the reset NAND on its left and the two delay inverters on its right, and the row is padded so that qup and qdn each run the same length from their own edge, under the capacitor centred on the NAND. d2 and rst, on the tracks beside theirs, now run the full width of the reset logic. The same extraction gives 9.41 fF on qup and 9.34 fF on qdn, and d2 rises from 2.41 to 3.57 fF.
