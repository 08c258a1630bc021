* Behavioural charge pump
.subckt cp_beh vdd vss up upb dn dnb en iref out
* reference diode load
Rref vdd iref 60k

* switched 50 uA sources with rail compliance
Bon on vss V = 0.5 + 0.5*tanh(20*(v(en,vss)/v(vdd,vss) - 0.5))
Bsw_up su vss V = 0.5 + 0.5*tanh(20*(v(up,vss)/v(vdd,vss) - 0.5))
Bsw_dn sd vss V = 0.5 + 0.5*tanh(20*(v(dn,vss)/v(vdd,vss) - 0.5))
Ron on vss 1meg
Rsu su vss 1meg
Rsd sd vss 1meg
Bsource vdd out I = 50u*v(on,vss)*v(su,vss)*tanh(max(v(vdd,out),0)/0.15)
Bsink out vss I = 50u*v(on,vss)*v(sd,vss)*tanh(max(v(out,vss),0)/0.15)
.ends cp_beh
