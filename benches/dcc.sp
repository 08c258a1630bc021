Duty-cycle corrector trim search
.include "../spice/dcc.sp"
.include "../spice/wires/dcc.sp"
.include "../spice/outbuf.sp"
.include "../spice/wires/outbuf.sp"
.include "../spice/bias.sp"
.include "../spice/wires/bias.sp"
.options method=trap

* supplies
Vdd vdd 0 {vdd}
Vdrv drv 0 {vdd}

* bias enable through a kit buffer
Vhigh high_src 0 {vdd}
Xhigh high_src 0 0 drv drv high sky130_fd_sc_hd__buf_2

* bias, with the pump's and oscillator's mirrors as diodes
Xbias vdd 0 high icp ivco idcc vmid bias
XMicp icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMivco ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* 750 MHz input through a copy of the oscillator's last two restorer inverters and their wires
* The control block sets the duty, 42% first. A 60 ps edge stands in for the restorer's first inverter.
Vosc osc_src 0 pulse(0 {vdd} 0.2n 60p 60p 0.5n 1.333333n)
XMO1 osc_b osc_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 osc_b osc_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO3 din osc_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO4 din osc_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cosc_b osc_b 0 2f
Cdin din 0 10f

* first divider cell's clock gates, the oscillator's other load
XCdiv din 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* trim code through kit inverters, set inverted by the control block
Vt0 t0_src 0 {vdd}
Vt1 t1_src 0 {vdd}
Vt2 t2_src 0 {vdd}
Vt3 t3_src 0 {vdd}
Vt4 t4_src 0 {vdd}
Vt5 t5_src 0 0
Xt0 t0_src 0 0 drv drv t0 sky130_fd_sc_hd__inv_1
Xt1 t1_src 0 0 drv drv t1 sky130_fd_sc_hd__inv_1
Xt2 t2_src 0 0 drv drv t2 sky130_fd_sc_hd__inv_1
Xt3 t3_src 0 0 drv drv t3 sky130_fd_sc_hd__inv_1
Xt4 t4_src 0 0 drv drv t4 sky130_fd_sc_hd__inv_1
Xt5 t5_src 0 0 drv drv t5 sky130_fd_sc_hd__inv_1

* comparator clock, ref at 37.5 MHz, rising 13.33 ns into each cycle
Vref ref_src 0 pulse(0 {vdd} 13.3333n 100p 100p 13.2333n 26.6667n)
Xref ref_src 0 0 drv drv ref sky130_fd_sc_hd__buf_2

* corrector, output buffer and 100 fF
Xdcc vdd 0 din t0 t1 t2 t3 t4 t5 idcc ref vmid clk_out cmp dout dcc
Xout vdd 0 dout clk_out outbuf
XCload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* the logic's synchroniser input on cmp
Xcmp cmp 0 0 drv drv cmp_b sky130_fd_sc_hd__inv_1

* Start the sensing integrator at its running level, as after lock.
.ic v(xdcc.s1)={vdd/2} v(xdcc.s2)={vdd/2} v(xdcc.sense)={vdd/2}

.control
set num_threads=1
save v(clk_out) v(cmp) v(drv) v(xdcc.c0) v(xdcc.c1) v(xdcc.c2) v(xdcc.c3) v(xdcc.c4) v(xdcc.c5) v(xdcc.sb)

* timing
let period = 1.333333e-9
let refperiod = 26.66667e-9
let settle = 1
let steps = 7
let sweep_cycles = 1
let sweep_start = 0.6e-9 + period*ceil((21.3333e-9 + 3*steps*settle*refperiod)/period)
let stop_time = sweep_start + (64*sweep_cycles + 2)*period
let level = 1.8
let read = 21.3333e-9

* trim search at each input duty, as the logic's: bits from the top, the comparator read
* after each settling, then a check of the final code
* The comparator is read 8 ns after ref rises, because it takes up to 3.4 ns to decide at ss and
* a read at 3 ns took the previous cycle's decision.
let bits = vector(6)*0
let bits[5] = 1
let started = 0
foreach duty 0.42 0.58 0.50
  let width = $duty*period - 60e-12
  if started > 0
    alter @vosc[pulse] = [ 0 $&level 0.2e-9 60e-12 60e-12 $&width $&period ]
    let bits = vector(6)*0
    let bits[5] = 1
    foreach k 0 1 2 3 4 5
      let inverted = level*(1 - bits[$k])
      alter vt$k dc = $&inverted
    end
  end
  let step = 0
  while step < steps
    let read = read + settle*refperiod
    delete all
    stop when time > $&read
    if started = 0
      tran 5p $&stop_time 0 27p
      let level = v(drv)[0]
      let started = 1
    else
      resume
    end
    let n = length(v(cmp))
    let above = v(cmp)[n-1] gt level/2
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
      let from = read - settle*refperiod + 5e-9
      echo "trim_final $duty $&code $&failed $&from $&read"
    end
    let step = step + 1
  end
end

* every code at the 50% input, each held for whole cycles and changed while the input is high
* A code's falling edges come 0.7 to 1.3 periods after the change, so its window is centred there.
let code = 0
while code < 64
  let at = sweep_start + code*sweep_cycles*period
  delete all
  stop when time > $&at
  resume
  let rest = code
  foreach k 0 1 2 3 4 5
    let inverted = level*(1 - rest + 2*floor(rest/2))
    let rest = floor(rest/2)
    alter vt$k dc = $&inverted
  end
  let from = at + (sweep_cycles - 0.5)*period
  let to = at + (sweep_cycles + 0.5)*period
  echo "sweep_code $&code $&from $&to"
  let code = code + 1
end
delete all
resume

wrdata dcc_out.dat v(clk_out)

* lowest and highest level on the bottom plates over the sweep, where every code changes with c held low
let plate_low = level
let plate_high = 0
foreach plate c0 c1 c2 c3 c4 c5 sb
  meas tran low_$plate min v(xdcc.$plate) from=$&sweep_start to=$&stop_time
  meas tran high_$plate max v(xdcc.$plate) from=$&sweep_start to=$&stop_time
  if low_$plate lt plate_low
    let plate_low = low_$plate
  end
  if high_$plate gt plate_high
    let plate_high = high_$plate
  end
end
echo "plate_low_v = $&plate_low"
echo "plate_high_v = $&plate_high"
echo "supply $&level"
rusage time
.endc
.end
