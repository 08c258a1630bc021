* Ring oscillator with switched bands

.subckt vco vdd vss vctrl b0 b1 b2 b3 b4 ibias settle vmid out

* fixed current, 12 times the 40 uA diode branch
* The PMOS at L = 0.3 needs VSG near 1.4 V for the ring's current, so the ring is fed from the vss side
* (vgnd) and the pull-ups stay on vdd.
XMB1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA/um, VSG 1.07 V at L=0.5, tables/pfet_01v8_tt.csv
XMB2 gn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 12 uA of the bias's current, which rises 0.29%/K

* add a share that falls with temperature, VGS over a resistor
* The bias's current alone slowed the ring 18% from 25 to -40 C. XMT5 adds 28 uA that falls 0.19%/K,
* which also takes up the ring's own rise of 0.04%/K. XMT6 starts the loop from the bias's diode.
XMT1 tb ta vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 0.1 uA/um, weak inversion, VGS falls 0.8 mV/K
XRT1 ta vss vss sky130_fd_pr__res_high_po w=0.35 l=55 $ 54 kOhm, 10 uA at 0.54 V
XMT2 tc tb ta vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ follower, 0.6 uA/um keeps tb below vdd at ss and -40 C
XMT3 tc tc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 0.12 uA/um, low VSG leaves XMT2 its drain voltage
XMT4 tb tc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches XMT3
XMT5 gn tc vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ three times XMT3, 28 uA
XMT6 tb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA start, none while the bias is off; 1 uA took 2.5 us to start the loop
XCT1 tb vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.1 pF, the loop's dominant pole, 5% overshoot and settled 1 us after bias enable

* set the sink from the diode branch
XMB3 gn gn sn vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2.5 uA/um, gm/ID 13 at L=1, tables/nfet_01v8_tt.csv
XRB1 sn vss vss sky130_fd_pr__res_high_po w=4 l=20.35 $ 1.75 kOhm, 70 mV, 12 times XRB2 so the pair matches
XMF1 vgnd gf sf vss sky130_fd_pr__nfet_01v8 w=192 l=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ 12 times XMB3, 0.48 mA, centres the bank between ss at its top and ff at its bottom; large area for flicker noise
XRB2 sf vss vss sky130_fd_pr__res_high_po w=5 l=1.07 $ 146 Ohm, gm R near 1 halves the sink's own noise current

* bias filter, 4.7 kHz
* The ring's ripple on vgnd pumps charge into the sink's gate, about 2 nA averaged over a cycle at ss with
* 0.52 pF on vgnd. Once settle falls, that current ramps gf at I/C and sets it I R away from gn, so the
* resistor is kept small, the capacitor large and the ripple low (XCD1).
XRF1 gn gf vss sky130_fd_pr__res_high_po w=0.35 l=1932 $ 1.9 MOhm, 34 us with XCF1 to XCF3
XCF1 gf vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6 pF, a third of 18 pF, which cuts the ramp that the pumped gate current makes by a third against 12 pF
XCF2 gf vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ as XCF1
XCF3 gf vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ as XCF1

* filter bypass, on while settle is high
XMS1 gn settle gf vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kOhm at ss, under 5% of the diode's 1/gm
XMS5 gf settleb gf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, half of XMS1, takes up its channel charge at release
XMS2 gn settleb gf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, nearly off at the gate's level
XMS3 settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XMS4 settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMS3

* controlled current, about 100 uA at 0.85 V
XMV1 pv vctrl sv vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 uA/um at 0.85 V, gm/ID 17 at L=1, tables/nfet_01v8_tt.csv
XRV1 sv vss vss sky130_fd_pr__res_high_po w=1 l=44.94 $ 15 kOhm, 44 uA/V, sets the gain with XMV5
XMV2 pv pv vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1 uA/um at 1.25 V control, VSG 1.07 V at L=0.5, tables/pfet_01v8_tt.csv, keeps XMV1 saturated at 1.71 V
XMV3 nv pv vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XMV2
XMV4 nv nv vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 24 uA/um at 1.25 V control, VGS 1.05 V at L=1, tables/nfet_01v8_tt.csv
XMV5 vgnd nv vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ 5.25 times XMV4, about 220 MHz/V at lock at tt; 4.5 times left ss 891 MHz at the top of the bank
XCV1 nv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, 12 MHz pole; XMV3's drain junction to vdd put 0.8 mV of a 10 mV ripple on nv
* Decoupling vgnd to vdd keeps the ring's own supply steady through each edge and under supply ripple, and
* the less ripple on vgnd, the less charge it pumps into gf. It is held at 3.1 pF because the vco bench
* counts each band point 1.5 ns after a kick, while vgnd settles with this capacitor over the ring's conductance.
XCD1 vgnd vdd sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3.1 pF, 2.1 pF left 50.3 ppm/us of drift after release at ss_rc_low

* ring
XMP1 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.3 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 15 uA/um at VSG 1.3 V, L=0.3, tables/pfet_01v8_tt.csv, leaves vgnd 0.3 V at 1.71 V
XMN1 n2 n1 vgnd vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pull-down, not the weaker side, L=0.3 for flicker noise
XMP2 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.3 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ as XMP1
XMN2 n3 n2 vgnd vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMN1
XMP3 n1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.3 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ as XMP1
XMN3 n1 n3 vgnd vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMN1

* band bank, binary
* Plate sides are chosen so that (w + 0.15)(l + 0.15) doubles from bit to bit, because the kit grows
* every side by 0.15 um.
XCB10 n2 n2_0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 $ unit 4.2 fF, about 2.5% of the ring's node at code 0
XMW10 n2_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 kOhm with 4.2 fF is 8 ps
XMK10 n2_0 bb0 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park, 150 to 410 kOhm to vmid over the corners while the bit is cleared
XCB11 n2 n2_1 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=2.75 $ two units
XMW11 n2_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ scaled with its bit
XMK11 n2_1 bb1 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMK10
XCB12 n2 n2_2 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75 $ four units
XMW12 n2_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ scaled with its bit
XMK12 n2_2 bb2 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMK10
XCB13 n2 n2_3 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=5.65 $ eight units
XMW13 n2_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ scaled with its bit
XMK13 n2_3 bb3 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMK10
XCB14 n2 n2_4 sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 $ sixteen units
XMW14 n2_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ scaled with its bit
XMK14 n2_4 bb4 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMK10
XCB20 n3 n3_0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 $ as XCB10
XMW20 n3_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMW10
XMK20 n3_0 bb0 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMK10
XCB21 n3 n3_1 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=2.75 $ as XCB11
XMW21 n3_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMW11
XMK21 n3_1 bb1 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMK10
XCB22 n3 n3_2 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75 $ as XCB12
XMW22 n3_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XMW12
XMK22 n3_2 bb2 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMK10
XCB23 n3 n3_3 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=5.65 $ as XCB13
XMW23 n3_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XMW13
XMK23 n3_3 bb3 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMK10
XCB24 n3 n3_4 sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 $ as XCB14
XMW24 n3_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ as XMW14
XMK24 n3_4 bb4 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMK10
XCB30 n1 n1_0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 $ as XCB10
XMW30 n1_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMW10
XMK30 n1_0 bb0 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMK10
XCB31 n1 n1_1 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=2.75 $ as XCB11
XMW31 n1_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMW11
XMK31 n1_1 bb1 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMK10
XCB32 n1 n1_2 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75 $ as XCB12
XMW32 n1_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XMW12
XMK32 n1_2 bb2 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMK10
XCB33 n1 n1_3 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=5.65 $ as XCB13
XMW33 n1_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XMW13
XMK33 n1_3 bb3 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMK10
XCB34 n1 n1_4 sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 $ as XCB14
XMW34 n1_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ as XMW14
XMK34 n1_4 bb4 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMK10

* invert the band bits for the plate parks
XMI0N bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMI0P bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMI1N bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMI0N
XMI1P bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMI0P
XMI2N bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMI0N
XMI2P bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMI0P
XMI3N bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMI0N
XMI3P bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMI0P
XMI4N bb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMI0N
XMI4P bb4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMI0P

* level restorer
* n1 swings from vgnd (0.3 to 0.5 V) to vdd, so the first inverter is skewed to trip near 1.1 V.
XML1 la n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 fF on n1, under 3% of the ring's node
XML2 la n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times XML1 moves the trip point up
XML3 lb la vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wn 1 wp 2 into 10 fF is 42 ps, tables/inverter_tt.csv
XML4 lb la vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XML3
XML5 out lb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wn 2 wp 4 into 20 fF is 40 ps, tables/inverter_tt.csv
XML6 out lb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XML5

* wire loads
Xwires vss n1 n2 n3 vgnd gn gf pv nv ta tb tc la lb out vco_wires

.ends vco
