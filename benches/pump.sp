Pump ripple at lock in integer mode
.include "../spice/pfdcp.sp"
.include "../spice/bias.sp"
.include "../spice/wires/bias.sp"
.include "../spice/lf.sp"
.include "../spice/wires/lf.sp"
* The default charge tolerance of 10 fC would let the time step hide the pump's net charge per cycle.
.options method=trap chgtol=1e-17

* supplies
Vdd vdd 0 {vdd}
Vdrv drv 0 {vdd}

* reference and feedback at 37.5 MHz through kit buffers, rising half a period into each cycle
Vref ref_src 0 pulse(0 {vdd} 13.3333n 100p 100p 13.2333n 26.6667n)
Xref ref_src 0 0 drv drv ref sky130_fd_sc_hd__buf_2
Vfb fb_src 0 pulse(0 {vdd} 13.3333n 100p 100p 13.2333n 26.6667n)
Xfb fb_src 0 0 drv drv fb sky130_fd_sc_hd__buf_2

* bias enable high and preset low
Xhigh drv 0 0 drv drv high sky130_fd_sc_hd__buf_2
Xlow 0 0 0 drv drv low sky130_fd_sc_hd__buf_2

* Raise the loop enable 1 ns into each run. Both flip-flops then start cleared, where the operating
* point alone can leave one of them set.
Ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
Xen en_src 0 0 drv drv en sky130_fd_sc_hd__buf_2

* bias, with the oscillator's and corrector's mirrors as diodes
Xbias vdd 0 high icp ivco idcc vmid bias
XMivco ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMidcc idcc idcc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase detector and pump into the filter, the pump current read on the way
Xpfdcp vdd 0 ref fb en icp vcp pfdcp
Vicp vcp vcpf 0
Xlf vdd 0 low vmid vcpf vctrl lf

* The model bench measures the oscillator's control input as 51, 57 and 50 fF at tt, ss and ff.
Xcvco vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Start the filter at the lock voltage. The model bench puts it at 0.83 V at tt and between 0.67
* and 0.88 V at ss and ff, well inside the pump's range, so one level serves every corner.
.ic v(vcpf)=0.83 v(xlf.v1)=0.83 v(vctrl)=0.83

.control
set num_threads=1
save i(vicp) v(vctrl) v(drv)

* One transient holds every step, paused and resumed, because the operating point of the drawn
* cell takes as long as a whole cycle.

* measure the first cycle with fb aligned, then move fb by its charge over a nominal 50 uA
stop when time > 26.2n
tran 5p 133.333n 0 500p
meas tran charge_aligned integ i(vicp) from=0 to=26.2n
let level = v(drv)[0]
let skew = -charge_aligned/50e-6
if skew > 11e-9
  let skew = 11e-9
end
if skew < -11e-9
  let skew = -11e-9
end
set level = "$&level"
set charge_aligned = "$&charge_aligned"
set first_skew = "$&skew"
let edge = 13.3333e-9 + skew
alter @vfb[pulse] = [ 0 $level $&edge 1e-10 1e-10 13.2333e-9 26.6667e-9 ]
let step_ps = skew*1e12
print step_ps

* take a secant step on the pump current that the two cycles show
delete all
stop when time > 52.9n
resume
meas tran charge_step integ i(vicp) from=26.667n to=52.9n
let slope = 50e-6
if abs($first_skew) > 1e-12
  let slope = (charge_step - ($charge_aligned))/($first_skew)
end
if slope < 10e-6
  let slope = 50e-6
end
let skew = $first_skew - charge_step/slope
if skew > 11e-9
  let skew = 11e-9
end
if skew < -11e-9
  let skew = -11e-9
end
let edge = 13.3333e-9 + skew
alter @vfb[pulse] = [ 0 $level $&edge 1e-10 1e-10 13.2333e-9 26.6667e-9 ]
let skew_ps = skew*1e12
print skew_ps

* run locked, one cycle to settle and two for the record
delete all
resume
meas tran charge_locked integ i(vicp) from=80n to=133.333n
wrdata vctrl.dat v(vctrl)
.endc
.end
