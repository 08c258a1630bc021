dumpling-spread logic d_cosim smoke test
* Run it from build/cosim after make rtl, so that the vvp path below resolves and
* logic.log is written there:
*   cd build/cosim && ngspice -b ../../benches/cosim/logic_smoke.sp
*
* The input vector is ref_in, fb, reset (active high), cmp, closed, spread and the
* start band b4 to b0, most significant bit first. The output vector is bias_en,
* settle, preset, loop_en, band4 to band0, p3 to p0, trim5 to trim0, locked, ready,
* cal_fail and trim_fail. With closed high the wrapper writes the band register and
* then restarts the sequencer into lock detection on that band, with the loop closed:
* the outputs change on the sixth reference edge after reset falls, and until then
* they are those of the bias state. With closed low the logic starts cold. Every
* change of the outputs is logged to logic.log in the working folder.
* Check that the vvp exists before starting ngspice, because with a missing vvp
* ngspice prints "Unable to open input file" and then exits with 0 or never ends.

.param tref={1/37.5e6}

* Reference, fb in step with it as in lock, reset
* The 500 ps edges cross the bridge's unknown band on several time steps.
vref ref 0 pulse(0 1.8 {tref/2} 500p 500p {tref/2-500p} {tref})
vfb fb 0 pulse(0 1.8 {tref/2+2n} 500p 500p {tref/2-500p} {tref})
vreset reset 0 pwl(0 0 1n 0 1.5n 1.8 {0.2*tref} 1.8 {0.2*tref+500p} 0)
vcmp cmp 0 0

* Bridges into the logic
afront [ref fb reset cmp] [dref dfb dreset dcmp] tobits
.model tobits adc_bridge in_low=0.8 in_high=1.0 rise_delay=100p fall_delay=100p

* Closed start on band 17, spread off
ahigh one high
.model high d_pullup
alow zero low
.model low d_pulldown

* Logic in Icarus
alogic [dref dfb dreset dcmp one zero one zero zero zero one]
+ [bias_en settle preset loop_en b4 b3 b2 b1 b0 p3 p2 p1 p0 t5 t4 t3 t2 t1 t0 locked ready cal_fail trim_fail]
+ logic
.model logic d_cosim simulation="ivlng" sim_args=["../rtl/sscg_logic.vvp"] delay=100p

* Bridges out of the logic
aback [bias_en settle preset loop_en b4 b0 locked ready] [vbias_en vsettle vpreset vloop_en vb4 vb0 vlocked vready] toanalog
.model toanalog dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p

.control
set num_threads=1
tran 0.1n 6u
linearize v(vbias_en) v(vsettle) v(vpreset) v(vloop_en) v(vb4) v(vb0) v(vlocked) v(vready)
wrdata logic_smoke.dat v(vbias_en) v(vsettle) v(vpreset) v(vloop_en) v(vb4) v(vb0) v(vlocked) v(vready)
.endc
.end
