Duty-cycle corrector output at every code end
.include "../spice/dcc.sp"
.include "../spice/wires/dcc.sp"
.include "../spice/outbuf.sp"
.include "../spice/wires/outbuf.sp"
.include "../spice/bias.sp"
.include "../spice/wires/bias.sp"
.options method=trap klu

* one corrector chain, from the ring node n1 to the serialiser pin, as in the trim search deck
.subckt chain vdd drv n1 ref_src side_src t0_src t1_src t2_src t3_src t4_src t5_src din dout clk_out cmp ibias vmid vloc load=150f

* level restorer and the first divider cell's clock gates
XML1 la n1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2 la n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XML3 lb la 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML4 lb la vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML5 din lb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML6 din lb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cla la 0 1f
Clb lb 0 2f
Cdin din 0 10f
XCdiv din 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* trim code, side and comparator clock through kit cells
Xt0 t0_src 0 0 drv drv t0 sky130_fd_sc_hd__inv_1
Xt1 t1_src 0 0 drv drv t1 sky130_fd_sc_hd__inv_1
Xt2 t2_src 0 0 drv drv t2 sky130_fd_sc_hd__inv_1
Xt3 t3_src 0 0 drv drv t3 sky130_fd_sc_hd__inv_1
Xt4 t4_src 0 0 drv drv t4 sky130_fd_sc_hd__inv_1
Xt5 t5_src 0 0 drv drv t5 sky130_fd_sc_hd__inv_1
Xside side_src 0 0 drv drv side sky130_fd_sc_hd__buf_2
Xref ref_src 0 0 drv drv ref sky130_fd_sc_hd__buf_2

* corrector sensing at the pin, output buffer on the local supply and its load
Xdcc vdd 0 din t0 t1 t2 t3 t4 t5 ibias ref vmid clk_out cmp dout side vloc dcc
Xout vloc 0 dout clk_out outbuf
* The kit's MIM gives 2 fF/um2 on a side grown by 0.15 um, with no perimeter term.
XCload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(load/2e-15) - 0.15} l={sqrt(load/2e-15) - 0.15}

* the logic's synchroniser input
Xcmp cmp 0 0 drv drv cmp_b sky130_fd_sc_hd__inv_1
.ends chain

* supplies
Vdd vdd 0 {vdd}
Vdrv drv 0 {vdd}

* bias enabled through a kit buffer, the pump's and oscillator's mirrors as diodes
Vhigh high_src 0 {vdd}
Xhigh high_src 0 0 drv drv high sky130_fd_sc_hd__buf_2
Xbias vdd 0 high icp ivco idcc vmid bias
XMicp icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMivco ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ring node n1 at 750 MHz, from the starved ground level to the supply with the ring's edges
* The control block sets the width for each input duty and moves the delay with it, so that n1's fall,
* and the restorer's output's rise, come at the same moment of every period.
Vring n1 0 pulse(0.35 {vdd} 0.27n 330p 215p 0.4n 1.333333n)

* comparator clock held low, side high as in the search
Vref ref_src 0 0
Vside side_src 0 {vdd}

* trim code, set inverted by the control block
Vt0 t0_src 0 {vdd}
Vt1 t1_src 0 {vdd}
Vt2 t2_src 0 {vdd}
Vt3 t3_src 0 {vdd}
Vt4 t4_src 0 {vdd}
Vt5 t5_src 0 {vdd}

* chain into 150 fF at the pin
Xchain vdd drv n1 ref_src side_src t0_src t1_src t2_src t3_src t4_src t5_src din dout clk cmp idcc vmid vloc chain load=150f

* Start the unit reference near its running level at tt, r at vref, a PMOS source-gate voltage.
.ic v(xchain.xdcc.r)=0.8 v(xchain.xdcc.q)=1.2

.control
set num_threads=1
save v(drv) v(din) v(clk) v(xchain.xdcc.gp)

* timing
* Each case holds its duty and code for a change time and a counted window.
let period = 1.333333e-9
let calibrate = 8.2e-9
let first = 224e-9
let change = 8e-9
let window = 16e-9
let stop_time = first + 6*(change + window)
let rise = 330e-12
let fall = 215e-12
let low = 0.35
let fall_at = 1e-9

* run a few cycles and find the restorer's delay
stop when time > $&calibrate
tran 5p $&stop_time 0 20p
let level = v(drv)[0]
let half = level/2
let width = 0.4e-9
meas tran up when v(din)=$&half rise=2
meas tran down when v(din)=$&half fall=1 td=$&up
meas tran next when v(din)=$&half rise=1 td=$&down
let offset = (down - up)/(next - up) + width/period
echo "calibration $&width $&up $&down $&next"

* both input duties at codes 0, 32 and 63, the code stepping away from the last case
let at = calibrate
let case = 0
foreach duty 0.42 0.58
  let width = (offset - $duty)*period
  let delay = fall_at - rise - width
  alter @vring[pulse] = [ $&low $&level $&delay $&rise $&fall $&width $&period ]
  if $duty gt 0.5
    let codes = vector(3)
    let codes[0] = 63
    let codes[1] = 32
    let codes[2] = 0
  else
    let codes = vector(3)
    let codes[0] = 0
    let codes[1] = 32
    let codes[2] = 63
  end
  foreach index 0 1 2
    let code = codes[$index]
    let rest = code
    foreach k 0 1 2 3 4 5
      let inverted = level*(1 - rest + 2*floor(rest/2))
      let rest = floor(rest/2)
      alter vt$k dc = $&inverted
    end
    let from = first + case*(change + window) + change
    let to = from + window
    echo "clock_case $duty $&code $&from $&to"
    let case = case + 1
    let at = to
    delete all
    stop when time > $&at
    resume
  end
end
delete all
resume

wrdata dcc_clock.dat v(din) v(clk) v(xchain.xdcc.gp)
echo "supply $&level"
rusage time
.endc
.end
