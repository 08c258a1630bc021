* Duty-cycle corrector, attempt kept as a record, not used by any bench

.subckt dcc vdd vss in t0 t1 t2 t3 t4 t5 ibias clk vmid sns cmp out
* vmid is left unconnected. The duty reference is a divider of vdd, so the decision holds at any supply.

* bias present
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the bias's 10 uA, which now only enables the ramp reference
XME biased ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with XMF an inverter on the mirror's gate, so biased is high while the bias runs
XMF biased ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 1 uA at the mirror's 0.9 V; pulls biased low once the gate rises with the bias off. At l=20 the operating point failed at ss

* switched-capacitor ramp reference
* The ramps' current is a capacitor of the bank's units charged to the supply in every high phase and
* emptied into a diode in every low phase, so a code's delay C Vtrip / I follows the ratio of MIM units
* and the clock period, not the kit resistor, the MIM corner or the temperature. The fill closes on x1
* before the transfer opens on x3, and opens on x3 after the transfer has closed on x1. Each switch is a
* single device at f, because every junction on f adds charge that does not follow the MIM corner.
XCS f vss sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=12 mult=12 $ 12 units, about 43 uA, for a step near 0.33% of the period at tt
XP1 f fillb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fill, about 70 ps into 45 fF, well inside the 560 ps high phase of a 42% input
XN1 f pass n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ transfer gate, low threshold because n near 0.65 V raises it by the body effect; a standard NMOS left f 0.46 V above n at ss and -40 C
XN2 f passb n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XN1, strong while f is still high
XF1 fillb x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand of x1, x3 and biased, 5 fF load
XF2 fillb x3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XF1
XF3 fillb biased vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XF1, keeps the fill open with the bias off
XF4 fillb x1 fill1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XF1
XF5 fill1 x3 fill2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XF1
XF6 fill2 biased vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XF1
XT1 pass1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor of x1 and x3, 3 fF load
XT2 pass x3 pass1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XT1
XT3 pass x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XT1
XT4 pass x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XT1
XT5 passb pass vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, opens XN2 a stage after XN1 and closes it ahead of the fill
XT6 passb pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XT5
XMN n n vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low threshold puts n near 0.6 V for the transfer's drive, and vdd - VGS still follows the trip point within 13%; L=1 so its copy holds with 0.2 V more drain voltage
XCN n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, holds the diode through each transfer
XMM g n vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMN
XMG g g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four fingers of the ramps' sources, so each ramp runs on 13 times the reference
XCB g vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF holds the mirror gate against the sources' drain kicks

* input buffer
XM1 x0 in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 9 fF on the oscillator's buffer
XM2 x0 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM1
XM3 x1 x0 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=19.58 ps=19.58 $ 80 fF of stage r, its discharge switches and XM5, near wn 4 wp 8 into 50 fF at 45 ps, tables/inverter_tt.csv
XM4 x1 x0 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as XM3
XM5 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 60 fF of stage s's switch and discharge switches
XM6 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM5

* stage s, starved rise of a after the input rises, fixed load
XM10 ps g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 m=52 mult=52 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA/um at L=0.3 leaves headroom to the trip point at ss, -40 C and 1.71 V; at L=0.15 the output stopped there, and at that density the copy ran 2.7 times high at ff and 125 C
XM11 a x2 ps vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ switch, 30 uA/um, so its VSG stays near 1.2 V at ss and -40 C
XM12 a x0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reset from x0, a stage ahead of stage r's ramp, so the latch is clear when r fires
XC10 a sa sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=28 mult=28 $ 28 units rather than 32 make up for stage s's extra input inverter
XS10 sa vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=28 mult=28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, copies the bank's switches
XC11 a sb sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=31 mult=31 $ the bank's cleared bits at code 32
XS11 sb vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=31 mult=31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off
XD10 sa x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=28 mult=28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XD20
XD11 sb x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=31 mult=31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XD20
XM13 ab a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ trips near 0.84 V, whose ratio to vdd less the reference diode's VGS spreads 1.13 over process and temperature; twice n2 p3 against mismatch
XM14 ab a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM13

* stage r, starved rise of c after the input falls, loaded by the code
XM20 pr g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 m=52 mult=52 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM10
XM21 c x1 pr vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XM11
XM22 c x1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM12
XC20 c c0 sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=1 mult=1 $ unit 3.5 fF, bit 0; 2.6 fF left the upper range at +7.9% at ff, and 3.0 fF left too little for mismatch
XC21 c c1 sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=2 mult=2 $ bit 1
XC22 c c2 sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=4 mult=4 $ bit 2
XC23 c c3 sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=8 mult=8 $ bit 3
XC24 c c4 sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=16 mult=16 $ bit 4
XC25 c c5 sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=32 mult=32 $ bit 5
XS20 c0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum per unit, 4 ps with its unit; switching the bottom plate keeps the on resistance low
XS21 c1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its bit
XS22 c2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its bit
XS23 c3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its bit
XS24 c4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its bit
XS25 c5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its bit
* empty every bottom plate while c is held low
* A cleared bit's floating bottom plate is pumped against its junction and keeps a level that depends on the code
* history, which moved the duty by 0.14% at the same code. Grounding all plates in each reset starts every ramp alike.
* The plates are grounded only once x3 has risen, after c has fallen, because a plate grounded while c
* still fell was pushed to -0.45 V at ss. The x1 device next to the plate releases it as the ramp starts.
XM7 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 fF of XE20 to XE25's gates
XM8 x3 x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM7
XD20 c0 x1 e0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum per unit, off while c ramps
XD21 c1 x1 e1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its bit
XD22 c2 x1 e2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its bit
XD23 c3 x1 e3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its bit
XD24 c4 x1 e4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its bit
XD25 c5 x1 e5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its bit
XE20 e0 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XD20
XE21 e1 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XD21
XE22 e2 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XD22
XE23 e3 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XD23
XE24 e4 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XD24
XE25 e5 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XD25
XM23 cb c vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM13
XM24 cb c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM13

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

Xwires vss x0 x1 x2 a c ab cb q qb y out ps pr ibias s1 s2 sense h1 h2 half xp xn on op d db cmp x3 eq eqb dcc_wires

.ends dcc
