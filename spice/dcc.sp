* Duty-cycle corrector

.subckt dcc vdd vss in t0 t1 t2 t3 t4 t5 ibias clk vmid sns cmp out side vloc
* vmid is left unconnected. vloc is the filtered supply of the corrector and the output buffer.

* local supply
* 10 mV of ripple at 37.5 MHz reaches the stage about 10 dB down. The drop at 1.3 mA is near 55 mV.
XRF vdd vloc vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=2 mult=2 $ about 30 Ohm
XCF vss vloc vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 m=1600 mult=1600 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 400 pF of gate, four times the density of MIM

* bias mirror
XMB ibias ibias vloc vloc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA/um near vsg 0.9 V at L=0.15, tables/pfet_01v8_tt.csv
XCB ibias vloc sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF holds the mirror gate
XMBC bn ibias vloc vloc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA for the amplifier's tail
XMBD bn bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the tail

* input stage
XM1 x1 in vloc vloc sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 9 fF on the oscillator's buffer
XM2 x1 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM1
XM3 xd x1 vloc vloc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in delayed by two gates, for the reference's phases
XM4 xd x1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM3
XPA pa in xd vloc vss nand2
XPB pe pa vloc vss inv
XPC po in xd vloc vss nor2

* unit current referenced to C f
* XCSC is emptied while in is high and filled from r while it is low, so it draws C vref f from r. The
* amplifier sets the unit gate line gp so that XMR supplies exactly that. A ramp falls from vloc until the
* PMOS of the next inverter turns on, about one PMOS source-gate voltage, and vref is such a voltage, so
* the delay C (vloc - vtrip) / I is a near-constant fraction of the period at every corner and temperature,
* as far as the ramp capacitors track XCSC (both MIM). vref moves from about 0.67 V at ff and 125 C to 0.96 V
* at ss and -40 C, where a fixed fraction of the supply had let the range double.
XMVR vref ibias vloc vloc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA copy of the bias
XVR vss vss vref vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vref is a PMOS source-gate voltage, which sets where the ramps trip below vloc
XCV vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against switching noise
XCSC ts vss sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 m=2 mult=2 $ two of the ramp capacitor's cell, so the kit's edge term moves both alike
XSD ts pe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties XCSC
XSR ts po r vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fills it from r, with XSRP
XSRP ts pob r r sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in its own well on r: at ss and -40 C neither device alone passes r's 0.96 V
XPD pob po vloc vss inv
XCH r vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ 0.2 pF keeps r's pole near 20 MHz
XMR r gp vloc vloc sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 m=14 mult=14 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 14 units set the range near +-11% of duty; more units, less current a unit, more range

* amplifier, degenerated so that it slews as fast as it settles
XA1 ad vref s1a vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair
XA2 q r s2a vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XA1
XRA1 s1a at vss sky130_fd_pr__res_high_po w=0.35 l=12 $ 12 kOhm, 60 mV, so the pair still works with vref near 0.7 V at ss
XRA2 s2a at vss sky130_fd_pr__res_high_po w=0.35 l=12 $ as XRA1
XA3 ad ad vloc vloc sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XA4 q ad vloc vloc sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XA3
XAT at bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, a copy of XMBD
XCQ q vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, the loop's dominant pole

* gate line of the units
XMH gp q hs vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ draws the diode's current
XRH hs vss vss sky130_fd_pr__res_high_po w=0.35 l=1 $ 1 kOhm lowers the loop gain, and still lets gp fall to 0.35 V at ss and -40 C
XMD gp gp vloc vloc sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 m=40 mult=40 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 40 units as the line's diode
XCGP vloc gp vloc vloc sky130_fd_pr__pfet_01v8 w=4 l=4 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 pF

* code register, loaded as out rises, when neither ramp is running
* The first ramp starts on the next fall of in, which comes at least 0.42 of the period after its rise.
* The logic changes the code just after clk rises, so the register takes it only while clk is low. A code
* still changing when out rises would otherwise load half old and half new for a cycle.
XCK1 ckb b2 vloc vss inv
XCK2 ck ckb vloc vss inv
XLD1 load clk vloc vss inv
XLD2 hold load vloc vss inv

* decoder, three binary bits and seven unary segments, in front of the register
* The register holds the decoded code, so every switch of the DAC moves on the same clock edge, and
* the gates' hazards die out while the register is not loading. The unary bits are decoded inverted.
XD3 w1 t3 t4 t5 vloc vss nor3
XD4 w2 t4 t5 vloc vss nor2
XD5 w3 t5 t4 t3 vloc vss aoi21
XD6 w4 t5 vloc vss inv
XD7 w5 t5 t4 t3 vloc vss oai21
XD8 w6 t5 t4 vloc vss nand2
XD9 w7 t5 t4 t3 vloc vss nand3
XR0 e0 e0b t0 load hold ck ckb vloc vss flop
XR1 e1 e1b t1 load hold ck ckb vloc vss flop
XR2 e2 e2b t2 load hold ck ckb vloc vss flop
XR3 u1b u1 w1 load hold ck ckb vloc vss flop
XR4 u2b u2 w2 load hold ck ckb vloc vss flop
XR5 u3b u3 w3 load hold ck ckb vloc vss flop
XR6 u4b u4 w4 load hold ck ckb vloc vss flop
XR7 u5b u5 w5 load hold ck ckb vloc vss flop
XR8 u6b u6 w6 load hold ck ckb vloc vss flop
XR9 u7b u7 w7 load hold ck ckb vloc vss flop

* current DAC, fixed units into each diode and 63 switched pairs
* Each code unit is a pair, one into d1 while its bit is clear and one into d2 while it is set, switched at
* its source. The gates stay on gp, the two sources of a pair move in opposite directions, so a code
* change puts almost no charge on the gate line, and no node is left floating. NMOS steering at the drain
* failed at ss and -40 C, where the diodes sit too close to the local supply for the switch to conduct.
* The fixed shares differ by four units, because the chain around the stages adds up to 1% of duty at code 32.
XF1 d1 vss gp vloc vss pair1 n=65
XF2 d2 vss gp vloc vss pair1 n=61
XU0 d1 d2 e0 e0b gp vloc vss unit n=1
XU1 d1 d2 e1 e1b gp vloc vss unit n=2
XU2 d1 d2 e2 e2b gp vloc vss unit n=4
XU3 d1 d2 u1 u1b gp vloc vss unit n=8
XU4 d1 d2 u2 u2b gp vloc vss unit n=8
XU5 d1 d2 u3 u3b gp vloc vss unit n=8
XU6 d1 d2 u4 u4b gp vloc vss unit n=8
XU7 d1 d2 u5 u5b gp vloc vss unit n=8
XU8 d1 d2 u6 u6b gp vloc vss unit n=8
XU9 d1 d2 u7 u7b gp vloc vss unit n=8
XD1N d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ up to 200 uA near 0.2 V of overdrive
XD2N d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XD1N

* first stage, its falling ramp delays the fall of out
* The code moves current from this ramp to the second. Both ramps fall from vloc, where the NMOS switch
* keeps its starving device in saturation down to a few hundred millivolts.
XMP1 a1 x1 vloc vloc sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ plain pull-up, wide because ss at -40 C leaves the PMOS 0.4 V of overdrive
XMN1 a1 x1 sn1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, wide so XS1 sets the current
XS1 sn1 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XD1N
XCA1 a1 vss sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 $ 18 fF, with the devices near 32 fF
XB1P b1 a1 vloc vloc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns on about one source-gate voltage below vloc, as vref
XB1N b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XB1P
XC1P c1 b1 vloc vloc sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 fF of the second stage's gates
XC1N c1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XC1P

* second stage, its falling ramp delays the rise of out
XMP2 a2 c1 vloc vloc sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMP1
XMN2 a2 c1 sn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMN1
XS2 sn2 d2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XD2N
XCA2 a2 vss sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 $ as XCA1
XB2P b2 a2 vloc vloc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XB1P
XB2N b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XB1P
XC2P c2 b2 vloc vloc sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 14 fF of the driver
XC2N c2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XC2P
XM7 out c2 vloc vloc sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 15 fF of the output buffer and the register's clock
XM8 out c2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XM7

* sensing integrator, three poles near 2 ns
* The last section ends on the comparator's gate. About 1 mV of 750 MHz ripple is left.
XR60 sns s1 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 24 kOhm from clk_out, the serialiser's pin, far above the output buffer's on-resistance
XC60 s1 vss sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 $ 160 fF
XR61 s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 24 kOhm
XC61 s2 vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF
XR62 s2 sense vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 48 kOhm into the 50 fF of XM71's gate

* window reference, half the local supply and a band below it
* side high puts the threshold at hu, half the supply, where the search ends, and side low at hl, 0.7% of the
* supply below. The trimmed duty then sits about half a step under half, and tracking holds it in the band.
* A band centred on half had left the search ending half a step above, 51.7% in one mismatch sample at tt.
XR63 vloc hx vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 48 kOhm from each rail, 24 kOhm Thevenin
XRX hx hu sky130_fd_pr__res_generic_po w=1 l=14 $ as XRW, so hu sits at half
XRW hu hl sky130_fd_pr__res_generic_po w=1 l=14 $ about 670 Ohm, 0.7% of the ladder
XR64 hl vss vss sky130_fd_pr__res_high_po w=0.35 l=50 $ as XR63
XSWH hu side h1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DC path only, so its resistance does not matter
XSWHP hu sideb h1 vloc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSWH
XSWL hl sideb h1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSWH
XSWLP hl side h1 vloc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSWH
XSI sideb side vloc vss inv
XC62 h1 vss sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 $ as XC60
XR65 h1 h2 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ as XR61
XC63 h2 vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ as XC61
XR66 h2 half vss sky130_fd_pr__res_high_po w=0.35 l=50 $ as XR62

* equalise both sense paths once the comparator has decided
* The difference between the paths then starts from zero in every reference cycle, so a decision
* holds no memory of the previous trim code. eq rises only once a latch node has fallen, because the
* comparator takes up to 3.4 ns to decide at ss, and equal inputs before then would void the decision.
XM91 eq on vloc vloc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand, equal load on on and op
XM92 eq op vloc vloc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM93 eq on eqn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM94 eqn op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM101 eqb eq vloc vloc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF of the PMOS gates
XM102 eqb eq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM101
XM95 s1 eq h1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both halves are weak near mid-supply at ss, so each is wide
XM96 s1 eqb h1 vloc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM95
XM97 s2 eq h2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM95
XM98 s2 eqb h2 vloc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM95
XM99 sense eq half vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM95
XM100 sense eqb half vloc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM95

* clocked comparator
XM70 tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch, sized so the pair sets the current
XM71 xp sense tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 for offset, gm/ID 10 at vgs 0.75 V and L=2, tables/nfet_01v8_tt.csv
XM72 xn half tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM71
XM73 on op xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XM74 op on xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XM75 on op vloc vloc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XM76 op on vloc vloc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XM77 on clk vloc vloc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
XM78 op clk vloc vloc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
XM79 xp clk vloc vloc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
XM80 xn clk vloc vloc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge

* decision latch, set when sense wins
XM81 d on vloc vloc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM82 d db vloc vloc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM83 d on dl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM84 dl1 db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM85 db op vloc vloc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM86 db d vloc vloc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM87 db op dl2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM88 dl2 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XM89 cmp db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output to the logic, on the logic's supply
XM90 cmp db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output to the logic

Xwires vss x1 xd a1 b1 c1 a2 b2 c2 out sn1 sn2 d1 d2 gp q r ts pe po ck ckb ibias s1 s2 sense h1 h2 half xp xn on op d db cmp eq eqb dcc_wires

.ends dcc

* unit with its source switch, on while on is low
.subckt pair1 d on g vloc vss n=1
XM d g sw vloc sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 m={n} mult={n} ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit current about 1.5 uA at tt
XW sw on vloc vloc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m={n} mult={n} ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drops about 10 mV, the same in every unit, the fixed ones too
XK sw on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={n} mult={n} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the source as the unit stops, so it leaves no tail of current in the old ramp
.ends pair1

* code unit pair, into d1 while its bit is clear and into d2 while it is set
.subckt unit d1 d2 bit bitb g vloc vss n=1
X1 d1 bit g vloc vss pair1 n={n}
X2 d2 bitb g vloc vss pair1 n={n}
.ends unit

* positive-edge register bit with a load enable, static in both latches, both outputs driven
* A dynamic master disturbed by its input while held passed a one-cycle code to the DAC.
.subckt flop q qb dd load hold ck ckb vp vn
XGA dm load dd vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB dm hold dd vp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGC dm hold q vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGD dm load q vp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1N m1 ckb dm vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P m1 ck dm vp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P m2 m1 vp vp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N m2 m1 vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1P m1f m2 vp vp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1N m1f m2 vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1N m1 ck m1f vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1P m1 ckb m1f vp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2N s1 ck m2 vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P s1 ckb m2 vp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P q s1 vp vp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N q s1 vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2P s1f q vp vp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2N s1f q vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2N s1 ckb s1f vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2P s1 ck s1f vp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5 qb q vp vp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 qb q vn vn sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends flop

* static gates on the local supply
.subckt inv y a vp vn
XP y a vp vp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN y a vn vn sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends inv

.subckt nand2 y a b vp vn
XPA y a vp vp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB y b vp vp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA y a m vn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB m b vn vn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nand2

.subckt nor2 y a b vp vn
XPA m a vp vp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB y b m vp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA y a vn vn sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB y b vn vn sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends nor2

.subckt nand3 y a b c vp vn
XPA y a vp vp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB y b vp vp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC y c vp vp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA y a m1 vn sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNB m1 b m2 vn sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNC m2 c vn vn sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends nand3

.subckt nor3 y a b c vp vn
XPA m1 a vp vp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPB m2 b m1 vp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPC y c m2 vp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA y a vn vn sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB y b vn vn sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNC y c vn vn sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends nor3

* y = not (a or (b and c))
.subckt aoi21 y a b c vp vn
XPA m a vp vp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB y b m vp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC y c m vp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA y a vn vn sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB y b m1 vn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC m1 c vn vn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends aoi21

* y = not (a and (b or c))
.subckt oai21 y a b c vp vn
XPA y a vp vp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB m b vp vp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC y c m vp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA y a m1 vn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB m1 b vn vn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC m1 c vn vn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends oai21
