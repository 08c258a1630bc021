Duty-cycle corrector trim search
.include "../spice/dcc.sp"
.include "../spice/wires/dcc.sp"
.include "../spice/outbuf.sp"
.include "../spice/wires/outbuf.sp"
.include "../spice/bias.sp"
.include "../spice/wires/bias.sp"
.options method=trap klu

* load at clk_out, 50f to 150f
.param cload=150f

* one corrector chain, from the ring node n1 to the serialiser pin
* The restorer is a copy of the oscillator's XML1 to XML6 with its wire loads.
.subckt chain vdd drv n1 ref_src t0_src t1_src t2_src t3_src t4_src t5_src din dout clk_out cmp ibias vmid load=150f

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

* trim code and comparator clock through kit cells
Xt0 t0_src 0 0 drv drv t0 sky130_fd_sc_hd__inv_1
Xt1 t1_src 0 0 drv drv t1 sky130_fd_sc_hd__inv_1
Xt2 t2_src 0 0 drv drv t2 sky130_fd_sc_hd__inv_1
Xt3 t3_src 0 0 drv drv t3 sky130_fd_sc_hd__inv_1
Xt4 t4_src 0 0 drv drv t4 sky130_fd_sc_hd__inv_1
Xt5 t5_src 0 0 drv drv t5 sky130_fd_sc_hd__inv_1
Xref ref_src 0 0 drv drv ref sky130_fd_sc_hd__buf_2

* corrector sensing at the pin, output buffer and its load
Xdcc vdd 0 din t0 t1 t2 t3 t4 t5 ibias ref vmid clk_out cmp dout dcc
Xout vdd 0 dout clk_out outbuf
* The kit's MIM gives 2 fF/um2 on a side grown by 0.15 um, with no perimeter term.
XCload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(load/2e-15) - 0.15} l={sqrt(load/2e-15) - 0.15}

* the logic's synchroniser input
Xcmp cmp 0 0 drv drv cmp_b sky130_fd_sc_hd__inv_1
.ends chain

* supplies
Vdd vdd 0 {vdd}
Vdrv drv 0 {vdd}

* bias enabled through a kit buffer, the pump's mirror as a diode
Vhigh high_src 0 {vdd}
Xhigh high_src 0 0 drv drv high sky130_fd_sc_hd__buf_2
Xbias vdd 0 high icp ivco idcc vmid bias
XMicp icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ring node n1 at 750 MHz, from the starved ground level to the supply with the ring's edges
* The control block sets the width for each input duty and moves the delay with it, so that n1's fall,
* and the restorer's output's rise, come at the same moment of every period.
Vring n1 0 pulse(0.35 {vdd} 0.27n 330p 215p 0.4n 1.333333n)

* comparator clock, ref at 37.5 MHz, rising 13.33 ns into each cycle
Vref ref_src 0 pulse(0 {vdd} 13.3333n 100p 100p 13.2333n 26.6667n)

* trim code, set inverted by the control block
Vt0 t0_src 0 {vdd}
Vt1 t1_src 0 {vdd}
Vt2 t2_src 0 {vdd}
Vt3 t3_src 0 {vdd}
Vt4 t4_src 0 {vdd}
Vt5 t5_src 0 0

* the chain, and its load in picofarads as a level for the control block to read
Xchain vdd drv n1 ref_src t0_src t1_src t2_src t3_src t4_src t5_src din dout clk cmp idcc vmid chain load={cload}
Vload load_pf 0 {cload*1e12}

* Start the sensing integrators at their running level, as after lock.
.ic v(xchain.xdcc.s1)={vdd/2} v(xchain.xdcc.s2)={vdd/2} v(xchain.xdcc.sense)={vdd/2}

.control
set num_threads=1
save v(drv) v(load_pf) v(din) v(dout) v(clk) v(cmp)
save v(xchain.xdcc.c0) v(xchain.xdcc.c1) v(xchain.xdcc.c2) v(xchain.xdcc.c3) v(xchain.xdcc.c4) v(xchain.xdcc.c5)

* timing
let period = 1.333333e-9
let refperiod = 26.66667e-9
let steps = 7
let calibrate = 8.2e-9
let read = 21.3333e-9
let stop_time = read + 3*steps*refperiod + 1e-9
let rise = 330e-12
let fall = 215e-12
let low = 0.35
let fall_at = 1e-9

* run a few cycles and find the restorer's delay
* The restorer inverts, so its output is high while n1 is low, and its duty falls one for one
* with the source's width.
stop when time > $&calibrate
tran 5p $&stop_time 0 27p
let level = v(drv)[0]
let half = level/2
let load_ff = 1000*v(load_pf)[0]
let width = 0.4e-9
meas tran up when v(din)=$&half rise=2
meas tran down when v(din)=$&half fall=1 td=$&up
meas tran next when v(din)=$&half rise=1 td=$&down
let offset = (down - up)/(next - up) + width/period
echo "calibration $&width $&offset"

* trim search at each input duty, as the logic's: bits from the top, the comparator read
* 8 ns after ref rises, then a check of the final code
* The comparator takes up to 3.4 ns to decide at ss, so an earlier read took the previous decision.
foreach duty 0.42 0.58 0.50
  let width = (offset - $duty)*period
  let delay = fall_at - rise - width
  alter @vring[pulse] = [ $&low $&level $&delay $&rise $&fall $&width $&period ]
  let bits = vector(6)*0
  let bits[5] = 1
  foreach k 0 1 2 3 4 5
    let inverted = level*(1 - bits[$k])
    alter vt$k dc = $&inverted
  end
  let step = 0
  while step < steps
    let read = read + refperiod
    delete all
    stop when time > $&read
    resume
    let n = length(v(cmp))
    let above = v(cmp)[n-1] gt half
    let code = bits[0] + 2*bits[1] + 4*bits[2] + 8*bits[3] + 16*bits[4] + 32*bits[5]
    echo "trim_step $duty $&step $&code $&above"
    if step < 6
      let trial = 5 - step
      if above
        let bits[trial] = 0
      end
      if step < 5
        let bits[trial - 1] = 1
      end
      foreach k 0 1 2 3 4 5
        let inverted = level*(1 - bits[$k])
        alter vt$k dc = $&inverted
      end
    else
      let failed = ((code eq 63) and (above eq 0)) or ((code eq 0) and (above eq 1))
      let from = read - refperiod + 5e-9
      echo "trim_final $duty $&code $&failed $&from $&read"
    end
    let step = step + 1
  end
end
delete all
resume

wrdata dcc_wave.dat v(din) v(dout) v(clk)

* lowest bottom plate of the bank over the searches
* ngspice takes a dot as part of a variable's name, so the nodes are written out.
let plate_low = level
foreach plate c0 c1 c2 c3 c4 c5
  meas tran low_$plate min v(xchain.xdcc.$plate) from=5e-9 to=$&stop_time
end
foreach low low_c0 low_c1 low_c2 low_c3 low_c4 low_c5
  if $low lt plate_low
    let plate_low = $low
  end
end
echo "plate_low_v = $&plate_low"
echo "load_ff = $&load_ff"
echo "supply $&level"
rusage time
.endc
.end
