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
.subckt chain vdd drv n1 ref_src t0_src t1_src t2_src t3_src t4_src t5_src side_src din dout clk_out cmp ibias vmid load=150f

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
* The buffers give the inverters real edges: a step from an ideal source on an inverter's input
* couples its output 0.5 V below ground.
Xt0b t0_src 0 0 drv drv t0_edge sky130_fd_sc_hd__buf_2
Xt1b t1_src 0 0 drv drv t1_edge sky130_fd_sc_hd__buf_2
Xt2b t2_src 0 0 drv drv t2_edge sky130_fd_sc_hd__buf_2
Xt3b t3_src 0 0 drv drv t3_edge sky130_fd_sc_hd__buf_2
Xt4b t4_src 0 0 drv drv t4_edge sky130_fd_sc_hd__buf_2
Xt5b t5_src 0 0 drv drv t5_edge sky130_fd_sc_hd__buf_2
Xsideb side_src 0 0 drv drv side_edge sky130_fd_sc_hd__buf_2
Xt0 t0_edge 0 0 drv drv t0 sky130_fd_sc_hd__inv_1
Xt1 t1_edge 0 0 drv drv t1 sky130_fd_sc_hd__inv_1
Xt2 t2_edge 0 0 drv drv t2 sky130_fd_sc_hd__inv_1
Xt3 t3_edge 0 0 drv drv t3 sky130_fd_sc_hd__inv_1
Xt4 t4_edge 0 0 drv drv t4 sky130_fd_sc_hd__inv_1
Xt5 t5_edge 0 0 drv drv t5 sky130_fd_sc_hd__inv_1
Xside side_edge 0 0 drv drv side sky130_fd_sc_hd__inv_1
Xref ref_src 0 0 drv drv ref sky130_fd_sc_hd__buf_2

* corrector sensing at the pin, output buffer on its local supply, and the load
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

* trim code and side, set inverted by the control block, side high as in the search
Vt0 t0_src 0 {vdd}
Vt1 t1_src 0 {vdd}
Vt2 t2_src 0 {vdd}
Vt3 t3_src 0 {vdd}
Vt4 t4_src 0 {vdd}
Vt5 t5_src 0 0
Vside side_src 0 0

* the chain, and its load in picofarads as a level for the control block to read
Xchain vdd drv n1 ref_src t0_src t1_src t2_src t3_src t4_src t5_src side_src din dout clk cmp idcc vmid chain load={cload}
Vload load_pf 0 {cload*1e12}

* Start the corrector's reference near its running level; the deck checks that it has settled.
.ic v(xchain.xdcc.r)=0.8 v(xchain.xdcc.q)=1.2

.control
set num_threads=1
save v(drv) v(load_pf)
save v(din) v(xchain.t0) v(xchain.t1) v(xchain.t2) v(xchain.t3) v(xchain.t4) v(xchain.t5) v(idcc) v(xchain.ref) v(vmid) v(clk) v(cmp) v(dout) v(xchain.side) v(xchain.vloc)

* every node of the corrector, for its lowest level
set nodes = ( a1 a2 ad at b1 b2 bn c1 c2 ck ckb d )
set nodes = ( $nodes d1 d2 db dl1 dl2 e0 e0b e1 e1b e2 e2b eq )
set nodes = ( $nodes eqb eqn gp h1 h2 half hl hold hs hu hx load on )
set nodes = ( $nodes op pa pe po pob q r s1 s1a s2 s2a sense )
set nodes = ( $nodes sideb sn1 sn2 tail ts u1 u1b u2 u2b u3 u3b u4 )
set nodes = ( $nodes u4b u5 u5b u6 u6b u7 u7b vref w1 w2 w3 w4 )
set nodes = ( $nodes w5 w6 w7 x1 xd xd3.m1 xd3.m2 xd4.m xd5.m xd5.m1 xd7.m xd7.m1 )
set nodes = ( $nodes xd8.m xd9.m1 xd9.m2 xf1.sw xf2.sw xn xp xpa.m xpc.m xr0.dm xr0.m1 xr0.m1f )
set nodes = ( $nodes xr0.m2 xr0.s1 xr0.s1f xr1.dm xr1.m1 xr1.m1f xr1.m2 xr1.s1 xr1.s1f xr2.dm xr2.m1 xr2.m1f )
set nodes = ( $nodes xr2.m2 xr2.s1 xr2.s1f xr3.dm xr3.m1 xr3.m1f xr3.m2 xr3.s1 xr3.s1f xr4.dm xr4.m1 xr4.m1f )
set nodes = ( $nodes xr4.m2 xr4.s1 xr4.s1f xr5.dm xr5.m1 xr5.m1f xr5.m2 xr5.s1 xr5.s1f xr6.dm xr6.m1 xr6.m1f )
set nodes = ( $nodes xr6.m2 xr6.s1 xr6.s1f xr7.dm xr7.m1 xr7.m1f xr7.m2 xr7.s1 xr7.s1f xr8.dm xr8.m1 xr8.m1f )
set nodes = ( $nodes xr8.m2 xr8.s1 xr8.s1f xr9.dm xr9.m1 xr9.m1f xr9.m2 xr9.s1 xr9.s1f xu0.x1.sw xu0.x2.sw xu1.x1.sw )
set nodes = ( $nodes xu1.x2.sw xu2.x1.sw xu2.x2.sw xu3.x1.sw xu3.x2.sw xu4.x1.sw xu4.x2.sw xu5.x1.sw xu5.x2.sw xu6.x1.sw xu6.x2.sw xu7.x1.sw )
set nodes = ( $nodes xu7.x2.sw xu8.x1.sw xu8.x2.sw xu9.x1.sw xu9.x2.sw )
foreach node $nodes
  save v(xchain.xdcc.$node)
end

* timing
* The reference is checked from 101 ns on, once each reference period, and each input's search starts
* once it has settled.
let period = 1.333333e-9
let refperiod = 26.66667e-9
let steps = 7
let patience = 12
let calibrate = 8.2e-9
let read = 21.3333e-9 + 2*refperiod
let stop_time = read + 2*(patience + steps)*refperiod + 1e-9
let rise = 330e-12
let fall = 215e-12
let low = 0.35
let fall_at = 1e-9

* run a few cycles and find the restorer's delay
* The restorer inverts, so its output is high while n1 is low, and its duty falls one for one
* with the source's width.
stop when time > $&calibrate
tran 5p $&stop_time 0 26p
let level = v(drv)[0]
let half = level/2
let load_ff = 1000*v(load_pf)[0]
let width = 0.4e-9
meas tran up when v(din)=$&half rise=2
meas tran down when v(din)=$&half fall=1 td=$&up
meas tran next when v(din)=$&half rise=1 td=$&down
let offset = (down - up)/(next - up) + width/period
echo "calibration $&width $&offset"

* trim search at each input duty, as the logic's: side high, bits from the top, the comparator read
* 8 ns after ref rises, then a check of the final code
* The comparator takes up to 3.4 ns to decide at ss, so an earlier read took the previous decision.
let settled_from = 0
foreach duty 0.42 0.58
  let width = (offset - $duty)*period
  let delay = fall_at - rise - width
  alter @vring[pulse] = [ $&low $&level $&delay $&rise $&fall $&width $&period ]
  let bits = vector(6)*0
  let bits[5] = 1
  foreach k 0 1 2 3 4 5
    let inverted = level*(1 - bits[$k])
    alter vt$k dc = $&inverted
  end

* Wait until the units' gate drive, vloc less gp, moves under 1 mV over 20 ns, a reference period
* at a time. gp alone carries about 1 mV of the local supply's ripple. A change of input moves the
* drive by a few millivolts, because the reference's switched capacitor is clocked by the input.
  let waited = 0
  let drive_move = 1
  while (drive_move ge 1e-3) and (waited lt patience)
    let read = read + refperiod
    delete all
    stop when time > $&read
    resume
    let check_from = read - 20e-9
    let drive = v(xchain.vloc) - v(xchain.xdcc.gp)
    let drive_high = 1e9
    let drive_low = -1e9
    meas tran drive_high max drive from=$&check_from to=$&read
    meas tran drive_low min drive from=$&check_from to=$&read
    let drive_move = drive_high - drive_low
    let waited = waited + 1
  end
  echo "reference $duty $&check_from $&read $&drive_move"
  if settled_from eq 0
    let settled_from = check_from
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

* The run stops at the last decision.
wrdata dcc_wave.dat v(din) v(dout) v(clk)

* lowest level of every corrector node once the reference has settled
foreach node $nodes
  let node_low = 1e9
  meas tran node_low min v(xchain.xdcc.$node) from=$&settled_from to=$&read
  echo "node_min $node $&node_low"
end

* and of its ports
foreach node din xchain.t0 xchain.t1 xchain.t2 xchain.t3 xchain.t4 xchain.t5 idcc xchain.ref vmid clk cmp dout xchain.side xchain.vloc
  let node_low = 1e9
  meas tran node_low min v($node) from=$&settled_from to=$&read
  echo "port_min $node $&node_low"
end
echo "load_ff = $&load_ff"
echo "supply $&level"
rusage time
.endc
.end
