* Multi-modulus divider chain, 16 to 31

* Modulus 16 + p, p = p3..p0. fb is the last cell's modout: its rising edge
* lies at least 8 input periods from every edge on which a cell reads its p
* bit, on both sides, so p may change up to about 3 ns after fb rises even at
* 1.75 GHz. A p loaded on a fb rising edge sets the length of the period that
* this same edge starts (fb rising edge to the next fb rising edge).
.subckt mmd vdd vss in p0 p1 p2 p3 fb
Xcell0 vdd vss in p0 mod1 out0 mod0 div23_tspc
Xcell1 vdd vss out0 p1 mod2 out1 mod1 div23_cmos
Xcell2 vdd vss out1 p2 fb out2 mod2 div23_cmos
Xcell3 vdd vss out2 p3 vdd out3 fb div23_cmos
.ends mmd
