* Behavioural oscillator and divider as one phase accumulator
* The phase advances two units a divider period. The unit centred on the fb
* rising edge takes eight output cycles and the other takes modulus - 8, so p
* has no weight for several ns after fb rises, where the modulator changes it.
* The weight is smooth and odd about each boundary, which keeps every period
* exactly 16 + p output cycles and lets the trapezoidal rule integrate it at
* steps far longer than an output cycle. fb rises where the phase crosses an
* even number, so its edge carries no time-step error.
.subckt vcodiv_beh vdd vss vctrl b0 b1 b2 b3 b4 ibias settle vmid p0 p1 p2 p3 fb
+ f0=750e6 kvco=200e6 kquad=0 v0=0.85 fstep=-10e6 code0=16 fpole=12e6 phase0=1.99 sharpness=200 smoothness=2
* bias diode and control input of the transistor oscillator
Rbias vdd ibias 60k
Cvctrl vctrl vss 50f

* V-to-I pole of the transistor oscillator, as a lag on the control voltage
Bpole lagin vss V = v(vctrl,vss)
Rpole lagin lag r={1/(2*3.141592653589793*fpole*1e-12)}
Cpole lag vss 1p

* band code and modulus
Bcode code vss V = (v(b0,vss) > 0.5*v(vdd,vss)) + 2*(v(b1,vss) > 0.5*v(vdd,vss))
+ + 4*(v(b2,vss) > 0.5*v(vdd,vss)) + 8*(v(b3,vss) > 0.5*v(vdd,vss)) + 16*(v(b4,vss) > 0.5*v(vdd,vss))
Rcode code vss 1meg
Bmodulus modulus vss V = 16 + (v(p0,vss) > 0.5*v(vdd,vss)) + 2*(v(p1,vss) > 0.5*v(vdd,vss))
+ + 4*(v(p2,vss) > 0.5*v(vdd,vss)) + 8*(v(p3,vss) > 0.5*v(vdd,vss))
Rmodulus modulus vss 1meg

* output frequency in GHz
Bfreq freq vss V = 1e-9*max(f0 + kvco*(v(lag,vss) - v0) + kquad*(v(lag,vss) - v0)^2 + fstep*(v(code,vss) - code0), 1e6)
Rfreq freq vss 1meg

* weight of the unit around the fb edge
Bfirst first vss V = 0.5 + 0.5*tanh(smoothness*cos(3.141592653589793*(v(phase,vss) + phase0)))
Rfirst first vss 1meg

* phase in segments
Cphase phase vss 1n
Rphase phase vss 1e12
Bphase vss phase I = (time > 0)*v(freq,vss)/(8*v(first,vss) + (v(modulus,vss) - 8)*(1 - v(first,vss)))

* divider output, high for the first unit
Bfb fb vss V = v(vdd,vss)*(0.5 + 0.5*tanh(sharpness*sin(3.141592653589793*(v(phase,vss) + phase0))))
.ends vcodiv_beh
