dumpling-spread modulator d_cosim smoke test
* Run it from build/cosim after make rtl, so that the vvp path below resolves and
* modulus.log is written there:
*   cd build/cosim && ngspice -b ../../benches/cosim/smoke.sp
*
* A loop deck instantiates the modulator with these lines, giving the vvp as an
* absolute path:
*   .model modulator d_cosim simulation="ivlng" sim_args=["/ABS/build/rtl/modulator.vvp"] delay=100p
*   .model tobits adc_bridge in_low=0.8 in_high=1.0 rise_delay=100p fall_delay=100p
*   .model toanalog dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p
*   afront [fb reset fractional spread] [dfb dreset dfractional dspread] tobits
*   amod [dfb dreset dfractional dspread h9 h8 h7 h6 h5 h4 h3 h2 h1 h0] [p3 p2 p1 p0] modulator
*   aback [p3 p2 p1 p0] [vp3 vp2 vp1 vp0] toanalog
* The input vector is fb, reset (active high), fractional mode, spread enable and
* the held count h9 to h0, most significant bit first. The output is p3 to p0 and
* the modulus is 16 + p. Constant bits can come from d_pullup and d_pulldown, as
* below. p leaves 4 on the third fb rising edge after fractional rises, counting the
* edge that first samples it. Every fb rising edge is logged to modulus.log in the
* working folder as "cycle time_ps p modulus" below a header line.
* Check that the vvp exists before starting ngspice, because with a missing vvp
* ngspice prints "Unable to open input file" and then exits with 0 or never ends.

.param tref={1/37.5e6}

* Reference-rate clock, reset and mode
* The 500 ps edges cross the bridge's unknown band on several time steps.
vfb fb 0 pulse(0 1.8 0 500p 500p {tref/2-500p} {tref})
vreset reset 0 pwl(0 1.8 {4.5*tref} 1.8 {4.5*tref+500p} 0)
vfractional fractional 0 pwl(0 0 {40.5*tref} 0 {40.5*tref+500p} 1.8)
vspread spread 0 0

* Bridges into the logic
afront [fb reset fractional spread] [dfb dreset dfractional dspread] tobits
.model tobits adc_bridge in_low=0.8 in_high=1.0 rise_delay=100p fall_delay=100p

* Held count 600
ahigh one high
.model high d_pullup
alow zero low
.model low d_pulldown

* Modulator in Icarus
amod [dfb dreset dfractional dspread one zero zero one zero one one zero zero zero] [p3 p2 p1 p0] modulator
.model modulator d_cosim simulation="ivlng" sim_args=["../rtl/modulator.vvp"] delay=100p

* Bridges out of the logic
aback [p3 p2 p1 p0] [vp3 vp2 vp1 vp0] toanalog
.model toanalog dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p

.control
set num_threads=1
tran 0.1n 12u
linearize v(vp3) v(vp2) v(vp1) v(vp0)
wrdata smoke.dat v(vp3) v(vp2) v(vp1) v(vp0)
.endc
.end
