* Behavioural oscillator
* The frequency is f0 + kvco (vctrl - v0) + kquad (vctrl - v0)^2 + fstep (code - code0).
* The phase, in cycles, is a node voltage integrated on a capacitor, so the
* trapezoidal rule adds no frequency error whatever the time step. It starts
* at zero from the operating point, where the integrating current is off.
.subckt vco_beh vdd vss vctrl b0 b1 b2 b3 b4 ibias settle out
+ f0=750e6 kvco=200e6 kquad=0 v0=0.85 fstep=-10e6 code0=16
* bias diode load
Rbias vdd ibias 60k

* band code
Bcode code vss V = (v(b0,vss) > 0.5*v(vdd,vss)) + 2*(v(b1,vss) > 0.5*v(vdd,vss))
+ + 4*(v(b2,vss) > 0.5*v(vdd,vss)) + 8*(v(b3,vss) > 0.5*v(vdd,vss)) + 16*(v(b4,vss) > 0.5*v(vdd,vss))
Rcode code vss 1meg

* frequency in GHz
Bfreq freq vss V = 1e-9*max(f0 + kvco*(v(vctrl,vss) - v0) + kquad*(v(vctrl,vss) - v0)^2 + fstep*(v(code,vss) - code0), 1e6)
Rfreq freq vss 1meg

* phase in cycles
Cphase phase vss 1n
Rphase phase vss 1e12
Bphase vss phase I = (time > 0)*v(freq,vss)

* rail-to-rail output
Bout out vss V = v(vdd,vss)*(0.5 + 0.5*tanh(12*sin(6.283185307*v(phase,vss))))
.ends vco_beh
