dumpling-spread logic d_cosim smoke test
* Run it from build/cosim after make rtl, so that the vvp path below resolves and
* logic.log is written there:
*   cd build/cosim && ngspice -b ../../benches/cosim/logic_smoke.sp
*
* The input vector is ref_in, fb, reset (active high), cmp, closed, spread, step,
* the start band b4 to b0 and the held count h9 to h0, most significant bit first.
* The output vector is bias_en, settle, preset, loop_en, band4 to band0, p3 to p0,
* trim5 to trim0, locked, ready, cal_fail, trim_fail, bias_off, the inverse of
* bias_en, and side, the corrector comparator's threshold select. With closed
* high the wrapper writes the band register and then restarts the sequencer into lock detection on that band, with the loop closed and the duty
* trim off: the logic's controls change on the sixth reference edge after reset
* falls. Until then the output vector holds the deck's start levels (bias on, settle,
* preset and loop_en low, the start band). With closed low the logic starts cold. When step rises, the wrapper holds the
* profile at the held count through the profile register on the next reference
* edge. Every change of the logic's outputs is logged to logic.log and every loaded
* modulus to modulus.log, in the working folder.
* Check that the vvp exists before starting ngspice, because with a missing vvp
* ngspice prints "Unable to open input file" and then exits with 0 or never ends.

.param tref={1/37.5e6}

* Reference, fb in step with it as in lock, reset
* The 500 ps edges cross the bridge's unknown band on several time steps.
vref ref 0 pulse(0 1.8 {tref/2} 500p 500p {tref/2-500p} {tref})
vfb fb 0 pulse(0 1.8 {tref/2+2n} 500p 500p {tref/2-500p} {tref})
vreset reset 0 pwl(0 0 1n 0 1.5n 1.8 {0.2*tref} 1.8 {0.2*tref+500p} 0)
vcmp cmp 0 0
vstep step 0 pwl(0 0 {200*tref} 0 {200*tref+500p} 1.8)

* Bridges into the logic
afront [ref fb reset cmp step] [dref dfb dreset dcmp dstep] tobits
.model tobits adc_bridge in_low=0.8 in_high=1.0 rise_delay=100p fall_delay=100p

* Closed start on band 17, spread off, held count 600
ahigh one high
.model high d_pullup
alow zero low
.model low d_pulldown

* Logic in Icarus
alogic [dref dfb dreset dcmp one zero dstep one zero zero zero one one zero zero one zero one one zero zero zero]
+ [bias_en settle preset loop_en b4 b3 b2 b1 b0 p3 p2 p1 p0 t5 t4 t3 t2 t1 t0 locked ready cal_fail trim_fail bias_off
+ side]
+ logic
.model logic d_cosim simulation="ivlng" sim_args=["../rtl/sscg_logic.vvp"] delay=100p

* Bridges out of the logic
aback [bias_en settle preset loop_en b4 b0 locked ready] [vbias_en vsettle vpreset vloop_en vb4 vb0 vlocked vready] toanalog
.model toanalog dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p

.control
set num_threads=1
tran 0.1n 9u
linearize v(vbias_en) v(vsettle) v(vpreset) v(vloop_en) v(vb4) v(vb0) v(vlocked) v(vready)
wrdata logic_smoke.dat v(vbias_en) v(vsettle) v(vpreset) v(vloop_en) v(vb4) v(vb0) v(vlocked) v(vready)
.endc
.end
