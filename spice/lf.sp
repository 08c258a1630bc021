* Loop filter
.subckt lf vdd vss preset vmid vcp vctrl

* build the third-order filter
XR2 vcp v1 vss sky130_fd_pr__res_high_po w=0.69 l=27.55 $ 13.5 kOhm, same unit as the bias's Rcp
XC1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=173.05 l=173.05 $ 60 pF at 2 fF/um2, zero at 200 kHz, which buys back the phase that the oscillator's V-to-I pole takes at ss
XC2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF, pole near 8 MHz, above the V-to-I's pole at every corner
XR3 vcp vctrl vss sky130_fd_pr__res_high_po w=0.69 l=20.1 $ 10 kOhm
* The oscillator's input adds about 0.3 pF, so C3 is 0.7 pF here.
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56 $ 0.7 pF

* invert preset
XMIP presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive, minimum length
XMIN presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive, minimum length

* switch vcp and C1's top plate to vmid
* Keep these switches near 1 kOhm at tt: with C1 they put a zero near 4 MHz that holds the vmid buffer's phase margin over 60 degrees.
XMSCN vcp preset vmid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ C2 and the pump output, half of XMS1N
XMSCP vcp presetb vmid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMSCN so the feedthroughs cancel
XMS1N v1 preset vmid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ C1 within 1 mV of vmid in 0.9 us at ss
XMS1P v1 presetb vmid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMS1N so the feedthroughs cancel

Xwires vss presetb vcp v1 vctrl lf_wires
.ends lf
