* Output clock buffer

.subckt outbuf vdd vss in out
XM1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ fanout 4 into the last stage
XM2 mid in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XM1
XM3 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 100 fF in about 60 ps 10/90, scaled from wn 4 wp 8 into 50 fF at 45 ps, tables/inverter_tt.csv
XM4 out mid vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XM3, 2.8 to 1 for equal edges
Xwires vss mid out outbuf_wires
.ends outbuf
