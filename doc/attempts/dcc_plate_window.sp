* Duty-cycle corrector, attempt kept as a record, not used by any bench

.subckt dcc vdd vss in t0 t1 t2 t3 t4 t5 ibias clk vmid sns cmp out
* vmid is left unconnected. The duty reference is a divider of vdd, so the decision holds at any supply.

* bias mirror
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA/um near vsg 0.9 V at L=0.15, tables/pfet_01v8_tt.csv
XCB ibias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF holds the mirror gate against the sources' drain kicks

* input buffer
XM1 x0 in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 9 fF on the oscillator's buffer
XM2 x0 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM1
XM3 x1 x0 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=19.58 ps=19.58 $ 80 fF of stage r, its discharge switches and XM5, near wn 4 wp 8 into 50 fF at 45 ps, tables/inverter_tt.csv
XM4 x1 x0 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as XM3
XM5 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 60 fF of stage s's switch and discharge switches
XM6 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM5

* stage s, starved rise of a after the input rises, fixed load
XM10 ps ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=52 mult=52 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 52 times the bias, about 0.45% of duty a code at tt with 3.5 fF units
XM11 a x2 ps vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch, wide so the source sets the current
XM12 a x0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reset from x0, a stage ahead of stage r's ramp, so the latch is clear when r fires
XC10 a sa sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=28 mult=28 $ 28 units rather than 32 make up for stage s's extra input inverter
XS10 sa vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=28 mult=28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, copies the bank's switches
XC11 a sb sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=31 mult=31 $ the bank's cleared bits at code 32
XS11 sb vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=31 mult=31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off
XD10 sa x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=28 mult=28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum per unit, grounds sa while a is held low, as XD11
XD11 sb x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=31 mult=31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum per unit, grounds the cleared plate while a is held low, as the bank's in each reset
XM13 ab a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ skewed to trip near 0.7 V, three times the first size to cut the mismatch between the ramps' trip points
XM14 ab a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM13

* stage r, starved rise of c after the input falls, loaded by the code
XM20 pr ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=52 mult=52 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM10
XM21 c x1 pr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM11
XM22 c x1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM12
XC20 c c0 sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=1 mult=1 $ unit 3.5 fF, bit 0; 2.6 fF left the upper range at +7.9% at ff, and 3.0 fF left too little for mismatch
XC21 c c1 sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=2 mult=2 $ bit 1
XC22 c c2 sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=4 mult=4 $ bit 2
XC23 c c3 sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=8 mult=8 $ bit 3
XC24 c c4 sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=16 mult=16 $ bit 4
XC25 c c5 sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=32 mult=32 $ bit 5
XS20 c0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ per unit, twice the minimum so a set plate stays near -0.1 V while c is reset, 2 ps with its unit
XS21 c1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ scaled with its bit
XS22 c2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ scaled with its bit
XS23 c3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ scaled with its bit
XS24 c4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ scaled with its bit
XS25 c5 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=32 mult=32 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ scaled with its bit

* hold x1's load
XX1 vss x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=63 mult=63 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gates of the plate switches that x1 drove before, so c still resets at the same rate

* ground every bottom plate while c is held low
* A cleared bit's floating bottom plate keeps a level set by its history, which moved the duty by 0.14% at the
* same code, so every plate is grounded in each reset and each ramp starts alike.
XK20 c0 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, grounds a unit plate within the window
XK21 c1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XK22 c2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XK23 c3 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a quarter of its bit, 70 ps with bit 5, so en stays light
XK24 c4 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a quarter of its bit, 70 ps with bit 5, so en stays light
XK25 c5 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half its bit, 35 ps with its 115 fF, so the plate is fully grounded in the window at ss

* time the window from x2's fall
* en opens once c is down and falls over about 80 ps while c is still held low, so the switches' channel
* charge drains to vss. At ss with a 42% input it has let go just before the ramp starts. The latches
* open on x2's fall and close as en starts to fall, so en's slow fall holds a bit that changes late at
* ground until its switch is off.
XM7 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XM8 x3 x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XW1 wy x3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF of XW19, XW21 and XW3
XW2 wy x3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XW1
XW3 wa wy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the window lasts three stages
XW4 wa wy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XW5 wb wa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XW6 wb wa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XW7 wl wb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 5 fF of XW20 and XW22
XW8 wl wb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XW7
XW13 ln x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nor, pull-up stack twice the minimum
XW14 le wl ln vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nor
XW15 le x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor, minimum
XW16 le wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor, minimum
XW17 leb le vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XW18 leb le vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XW19 gn wy vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor, 20 fF of the grounding switches in 40 ps
XW20 en wl gn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor
XW21 en wy vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ nor, weak, so the switches let go over about 80 ps and leave little channel charge on the plates
XW22 en wl vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ as XW21

* latch the code in the window
XL00 t0 le m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XL01 t0 leb m0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XL02 nb0 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XL03 nb0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XL04 m0 nb0 mp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
XL05 mp0 le vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback
XL06 m0 nb0 mn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback
XL07 mn0 leb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback
XL08 g0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 fF of XS20's gate
XL09 g0 nb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XL08
XL10 t1 le m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL00
XL11 t1 leb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL01
XL12 nb1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL02
XL13 nb1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XL03
XL14 m1 nb1 mp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL04
XL15 mp1 le vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL05
XL16 m1 nb1 mn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL06
XL17 mn1 leb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL07
XL18 g1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL08
XL19 g1 nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XL18
XL20 t2 le m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL00
XL21 t2 leb m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL01
XL22 nb2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL02
XL23 nb2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XL03
XL24 m2 nb2 mp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL04
XL25 mp2 le vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL05
XL26 m2 nb2 mn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL06
XL27 mn2 leb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL07
XL28 g2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL08
XL29 g2 nb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XL28
XL30 t3 le m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL00
XL31 t3 leb m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL01
XL32 nb3 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL02
XL33 nb3 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XL03
XL34 m3 nb3 mp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL04
XL35 mp3 le vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL05
XL36 m3 nb3 mn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL06
XL37 mn3 leb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL07
XL38 g3 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL08
XL39 g3 nb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XL38
XL40 t4 le m4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL00
XL41 t4 leb m4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL01
XL42 nb4 m4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL02
XL43 nb4 m4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XL03
XL44 m4 nb4 mp4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL04
XL45 mp4 le vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL05
XL46 m4 nb4 mn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL06
XL47 mn4 leb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL07
XL48 g4 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 25 fF of XS24's gates in about 80 ps, stronger drivers left more channel charge on the plates
XL49 g4 nb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XL48
XL50 t5 le m5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL00
XL51 t5 leb m5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL01
XL52 nb5 m5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL02
XL53 nb5 m5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XL03
XL54 m5 nb5 mp5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL04
XL55 mp5 le vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL05
XL56 m5 nb5 mn5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL06
XL57 mn5 leb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL07
XL58 g5 nb5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of XS25's gates, as XL48
XL59 g5 nb5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XL58
XM23 cb c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XM13
XM24 cb c vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM13

* set-reset latch, set by stage s and reset by stage r
* Each edge of out comes from its own ramp, and every ramp starts from a full reset, so the code moves the falling edge alone.
XM30 q ab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand, 4 fF loads, 30 ps
XM31 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
XM32 q ab ql vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
XM33 ql qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
XM34 qb cb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
XM35 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
XM36 qb cb qm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand
XM37 qm q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand

* output driver
XM40 y q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 to 1 for equal edges
XM41 y q vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as XM40
XM42 out y vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 25 fF load, near wn 2 wp 4 into 20 fF at 40 ps, tables/inverter_tt.csv
XM43 out y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM42

* sensing integrator, three poles near 2 ns
* The last section ends on the comparator's gate. About 1 mV of 750 MHz ripple is left.
XR60 sns s1 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 24 kOhm from clk_out, the serialiser's pin, far above the output buffer's on-resistance
XC60 s1 vss sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 $ 160 fF
XR61 s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 24 kOhm
XC61 s2 vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF
XR62 s2 sense vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 48 kOhm into the 50 fF of XM71's gate

* half-supply reference with the sense path's impedance
XR63 vdd h1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 48 kOhm from each rail, 24 kOhm Thevenin
XR64 h1 vss vss sky130_fd_pr__res_high_po w=0.35 l=50 $ as XR63
XC62 h1 vss sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 $ as XC60
XR65 h1 h2 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ as XR61
XC63 h2 vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ as XC61
XR66 h2 half vss sky130_fd_pr__res_high_po w=0.35 l=50 $ as XR62

* equalise both sense paths once the comparator has decided
* The difference between the paths then starts from zero in every reference cycle, so a decision
* holds no memory of the previous trim code. eq rises only once a latch node has fallen, because the
* comparator takes up to 3.4 ns to decide at ss, and equal inputs before then would void the decision.
XM91 eq on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand, equal load on on and op
XM92 eq op vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM93 eq on eqn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM94 eqn op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM101 eqb eq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF of the PMOS gates
XM102 eqb eq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM101
XM95 s1 eq h1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both halves are weak near mid-supply at ss, so each is wide
XM96 s1 eqb h1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM95
XM97 s2 eq h2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM95
XM98 s2 eqb h2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM95
XM99 sense eq half vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM95
XM100 sense eqb half vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM95

* clocked comparator
XM70 tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch, sized so the pair sets the current
XM71 xp sense tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 for offset, gm/ID 10 at vgs 0.75 V and L=2, tables/nfet_01v8_tt.csv
XM72 xn half tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM71
XM73 on op xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XM74 op on xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XM75 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XM76 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XM77 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
XM78 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
XM79 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
XM80 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge

* decision latch, set when sense wins
XM81 d on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM82 d db vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM83 d on d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM84 d1 db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM85 db op vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM86 db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM87 db op d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM88 d2 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM89 cmp db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output to the logic
XM90 cmp db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output to the logic

Xwires vss x0 x1 x2 a c ab cb q qb y out ps pr ibias s1 s2 sense h1 h2 half xp xn on op d db cmp x3 eq eqb wy en g0 g1 g2 g3 g4 g5 nb0 nb1 nb2 nb3 nb4 nb5 wa wb wl le leb dcc_wires

.ends dcc
