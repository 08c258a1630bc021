* Bias generator
.subckt bias vdd vss en icp ivco idcc vmid

* invert en
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic drive, minimum length
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic drive, minimum length

* build the beta multiplier, 10 uA a branch
XM1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA/um, gm/ID 14.5 between VGS 0.65 and 0.70 V at L=2, tables/nfet_01v8_tt.csv
XM2 pgate ngate nrs vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ K = 4, weak inversion so I = n UT ln4 / Rs
XRS nrs vss vss sky130_fd_pr__res_high_po w=0.69 l=12 $ 6.2 kOhm sets 10 uA at tt
XM3 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.6 uA/um, VSG 1.2 V and gm/ID 9.8 at L=2, tables/pfet_01v8_tt.csv
XM4 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XM3

* hold the core off while disabled
XMOFFP pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, minimum size
XMOFFN ngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, minimum size

* kick the core out of its zero state
* The pull-up on st draws 1 to 2 uA while the core runs. It is cut off with en low.
XMSU2 su1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, minimum size
XMSU1 st vss su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, long channel keeps it near 1 uA
XMSD st ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks several times the pull-up once the core runs
XMSOFF st enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, minimum size
XMST pgate st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick, tens of uA when st is high

* divide the supply for vmid (0.85 V) and the pump reference (0.405 V)
XMDSW dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, drop under 1 mV at 1.8 uA
XRDA dtop vmref vss sky130_fd_pr__res_high_po w=0.35 l=529.5 $ 528 kOhm
XRDB vmref vrefcp vss sky130_fd_pr__res_high_po w=0.35 l=247.5 $ 247 kOhm
XRDC vrefcp vss vss sky130_fd_pr__res_high_po w=0.35 l=225.2 $ 225 kOhm
XCDA vmref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, filters supply ripple above 1.4 MHz, vmid within 1 mV 1.4 us after en
XCDC vrefcp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, as XCDA

* force the pump reference across Rcp
* Rcp is three units of the filter's R2, so Icp R2 follows only the supply and the divider ratio.
XMCT ctail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA tail, half of XM3
XMC1 cd1 vrefcp ctail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.16 uA/um, gm/ID 16 near VSG 1.03 V at L=1, tables/pfet_01v8_tt.csv
XMC2 gcp xcp ctail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMC1
XMC3 cd1 cd1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA/um, VGS 0.7 V at L=2, tables/nfet_01v8_tt.csv
XMC4 gcp cd1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMC3
XCC gcp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, dominant pole, 85 degrees of margin
XMF pcp gcp xcp vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA/um, gm/ID 19 at L=1, keeps its gate low enough for XMC2, tables/nfet_01v8_tt.csv
XRCP1 xcp rcp1 vss sky130_fd_pr__res_high_po w=0.69 l=27.55 $ 13.5 kOhm unit, as the filter's R2
XRCP2 rcp1 rcp2 vss sky130_fd_pr__res_high_po w=0.69 l=27.55 $ unit of Rcp
XRCP3 rcp2 vss vss sky130_fd_pr__res_high_po w=0.69 l=27.55 $ unit of Rcp
XMGOFF gcp enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, minimum size

* mirror the pump reference to icp
XMPD pcp pcp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA/um, VSG 1.1 V and gm/ID 13 at L=1, leaves XMF 0.3 V, tables/pfet_01v8_tt.csv
XMPM ncp pcp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMPD
XMND ncp ncp vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XM1
XMICP icp ncp vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA output, matches XMND
XMPOFF pcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, minimum size
XMNOFF ncp enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, minimum size

* mirror the oscillator and corrector currents
XMIVCO ivco ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA output, matches XM1
XMIDCC idcc ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA output, matches XM1

* amplify the vmid error
XMBT btail ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA tail, matches XM1
XMB1 bd1 vmid btail vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.125 uA/um, gm/ID 22 at L=1, leaves the tail 0.24 V, tables/nfet_01v8_tt.csv
XMB2 vga vmref btail vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XMB1
XMB3 bd1 bd1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA/um, VSG 1.2 V at L=1, near the output stage's gate level, tables/pfet_01v8_tt.csv
XMB4 vga bd1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMB3
XCB vmid vcz sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF Miller capacitor, crossover 1 to 3.5 MHz
XRZ vcz vga vss sky130_fd_pr__res_high_po w=0.69 l=10 $ 5.2 kOhm, above 1/gm of the output stage, puts the zero in the left half-plane

* drive vmid, push-pull
* The output pair alone idles near 20 uA at tt but only 1.4 uA at ss, -40 C and 1.71 V, so a fixed sink keeps its gm.
XMBP vmid vgp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sources 120 uA at 7.5 uA/um and VSG 1.3 V, tables/pfet_01v8_tt.csv
XMBN vmid vgb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sinks 100 uA at 12.5 uA/um and VGS 0.85 V, tables/nfet_01v8_tt.csv
XMBK vmid ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA fixed sink, twice XM1
XMBS vga en vgb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ joins the gates while enabled
XMBSP vga en vgp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMBS, keeps XMBP off while vga is held at ground
XMBAOFF vgp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, minimum size
XMBBOFF vgb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, minimum size

* start the Miller capacitor empty
* While disabled, vmid and vga are held at ground and the output gates are parked apart behind XMBS and XMBSP.
* The capacitor then starts at 0 V, near its running 0.13 to 0.30 V, and the filter and the oscillator's control input
* rest at ground through the preset switches. With vga held at the supply and vmid pulled to ground at enable,
* the capacitor had to move by 1.4 V at the tail current, which held vmid low until 2.3 us after enable at ss,
* -40 C and 1.71 V.
XMBGOFF vga enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, minimum size
XMBMOFF vmid enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, minimum length

Xwires vss enb ngate pgate nrs st su1 dtop vmref vrefcp ctail cd1 gcp xcp pcp ncp btail bd1 vcz vga vgb vgp icp ivco idcc vmid bias_wires
.ends bias
