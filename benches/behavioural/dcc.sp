* Behavioural duty-cycle corrector
.subckt dcc_beh vdd vss in t0 t1 t2 t3 t4 t5 ibias clk vmid cmp out
Rbias vdd ibias 60k
Bout out vss V = v(vdd,vss)*(0.5 + 0.5*tanh(20*(v(in,vss)/v(vdd,vss) - 0.5)))
Bcmp cmp vss V = 0
.ends dcc_beh
