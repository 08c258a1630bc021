* Behavioural output buffer
.subckt outbuf_beh vdd vss in out
Bdrive drive vss V = v(vdd,vss)*(0.5 + 0.5*tanh(20*(v(in,vss)/v(vdd,vss) - 0.5)))
Rout drive out 200
.ends outbuf_beh
