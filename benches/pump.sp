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

* reference and feedback at 37.5 MHz through kit buffers, rising a quarter period into each cycle
Vref ref_src 0 pulse(0 {vdd} 6.6667n 100p 100p 13.2333n 26.6667n)
Xref ref_src 0 0 drv drv ref sky130_fd_sc_hd__buf_2
Vfb fb_src 0 pulse(0 {vdd} 6.6667n 100p 100p 13.2333n 26.6667n)
Xfb fb_src 0 0 drv drv fb sky130_fd_sc_hd__buf_2

* loop enable high, preset low
Xhigh drv 0 0 drv drv high sky130_fd_sc_hd__buf_2
Xlow 0 0 0 drv drv low sky130_fd_sc_hd__buf_2

* bias, with the oscillator's and corrector's mirrors as diodes
Xbias vdd 0 high icp ivco idcc vmid bias
XMivco ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMidcc idcc idcc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase detector and pump into the filter, its current read on the way
Xpfdcp vdd 0 ref fb high icp vcp pfdcp
Vicp vcp vcpf 0
Xlf vdd 0 low vmid vcpf vctrl lf

* The oscillator's control input is about 50 fF (51, 57 and 50 fF at tt, ss and ff in the model bench).
Xcvco vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* filter at the lock voltage
.ic v(vcpf)=0.83 v(xlf.v1)=0.83 v(vctrl)=0.83

.control
set num_threads=1
save i(vicp) v(vctrl) v(drv)

* first pulses with fb aligned, then fb moved by the net charge over a nominal 50 uA
tran 5p 19.5n 0 200p
meas tran charge_aligned integ i(vicp) from=0 to=19.5n
let level = v(drv)[0]
let skew = -charge_aligned/50e-6
if abs(skew) > 6e-9
  let skew = 6e-9*sgn(skew)
end
set level = "$&level"
set charge_aligned = "$&charge_aligned"
set first_skew = "$&skew"
let edge = 6.6667e-9 + skew
alter @vfb[pulse] = [ 0 $level $&edge 1e-10 1e-10 13.2333e-9 26.6667e-9 ]

* secant step on the pump current that the two runs show
tran 5p 19.5n 0 200p
meas tran charge_step integ i(vicp) from=0 to=19.5n
let slope = 50e-6
if abs($first_skew) > 1e-12
  let slope = (charge_step - ($charge_aligned))/($first_skew)
end
if slope < 10e-6
  let slope = 50e-6
end
let skew = $first_skew - charge_step/slope
if abs(skew) > 6e-9
  let skew = 6e-9*sgn(skew)
end
set skew = "$&skew"
let edge = 6.6667e-9 + skew
alter @vfb[pulse] = [ 0 $level $&edge 1e-10 1e-10 13.2333e-9 26.6667e-9 ]

* locked, two cycles to settle and two recorded from just before the second ends
tran 5p 106.667n 52.833n 200p
meas tran charge_locked integ i(vicp) from=53.333n to=106.667n
let skew_ps = $skew*1e12
print skew_ps
wrdata vctrl.dat v(vctrl)
.endc
.end
