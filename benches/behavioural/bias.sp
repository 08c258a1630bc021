* Behavioural bias
.subckt bias_beh vdd vss en icp ivco idcc vmid
* enable
Bon on vss V = 0.5 + 0.5*tanh(20*(v(en,vss)/v(vdd,vss) - 0.5))
Ron on vss 1meg

* 10 uA sinks with a little headroom
Bicp icp vss I = 10u*v(on,vss)*tanh(v(icp,vss)/0.1)
Bivco ivco vss I = 10u*v(on,vss)*tanh(v(ivco,vss)/0.1)
Bidcc idcc vss I = 10u*v(on,vss)*tanh(v(idcc,vss)/0.1)

* buffered mid rail
Emid mid vss vdd vss 0.4722
Rmid mid vmid 100
.ends bias_beh
