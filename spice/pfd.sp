* Tri-state phase-frequency detector

* Inverter
.subckt pfd_inv a y vdd vss wn=0.5 wp=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ width set per instance from tables/inverter_tt.csv
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ twice the NMOS, as in tables/inverter_tt.csv
.ends pfd_inv

* Two-input NAND
.subckt pfd_nand2 a b y vdd vss x=1
XMN1 y a mid vss sky130_fd_pr__nfet_01v8 w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2*(1.0*x+0.29)} ps={2*(1.0*x+0.29)} $ series pair at twice the unit inverter
XMN2 mid b vss vss sky130_fd_pr__nfet_01v8 w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2*(1.0*x+0.29)} ps={2*(1.0*x+0.29)} $ series pair at twice the unit inverter
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2*(1.0*x+0.29)} ps={2*(1.0*x+0.29)} $ unit inverter pull-up
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2*(1.0*x+0.29)} ps={2*(1.0*x+0.29)} $ unit inverter pull-up
.ends pfd_nand2

* Two-input NOR, pull-down scaled by x and pull-up by xp
.subckt pfd_nor2 a b y vdd vss x=1 xp=1
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w={0.5*x} l=0.15 ad={0.145*x} as={0.145*x} pd={2*(0.5*x+0.29)} ps={2*(0.5*x+0.29)} $ unit inverter pull-down
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w={0.5*x} l=0.15 ad={0.145*x} as={0.145*x} pd={2*(0.5*x+0.29)} ps={2*(0.5*x+0.29)} $ unit inverter pull-down
XMP1 y a mid vdd sky130_fd_pr__pfet_01v8 w={2.0*xp} l=0.15 ad={0.58*xp} as={0.58*xp} pd={2*(2.0*xp+0.29)} ps={2*(2.0*xp+0.29)} $ series pair at twice the unit inverter
XMP2 mid b vdd vdd sky130_fd_pr__pfet_01v8 w={2.0*xp} l=0.15 ad={0.58*xp} as={0.58*xp} pd={2*(2.0*xp+0.29)} ps={2*(2.0*xp+0.29)} $ series pair at twice the unit inverter
.ends pfd_nor2

* AND-OR-invert, y = !(a1 a2 + b)
.subckt pfd_aoi21 a1 a2 b y vdd vss x=1
XMN1 y a1 mid vss sky130_fd_pr__nfet_01v8 w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2*(1.0*x+0.29)} ps={2*(1.0*x+0.29)} $ series pair at twice the unit inverter
XMN2 mid a2 vss vss sky130_fd_pr__nfet_01v8 w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2*(1.0*x+0.29)} ps={2*(1.0*x+0.29)} $ series pair at twice the unit inverter
XMN3 y b vss vss sky130_fd_pr__nfet_01v8 w={0.5*x} l=0.15 ad={0.145*x} as={0.145*x} pd={2*(0.5*x+0.29)} ps={2*(0.5*x+0.29)} $ unit inverter pull-down
XMP1 top a1 vdd vdd sky130_fd_pr__pfet_01v8 w={2.0*x} l=0.15 ad={0.58*x} as={0.58*x} pd={2*(2.0*x+0.29)} ps={2*(2.0*x+0.29)} $ two in series, twice the unit inverter
XMP2 top a2 vdd vdd sky130_fd_pr__pfet_01v8 w={2.0*x} l=0.15 ad={0.58*x} as={0.58*x} pd={2*(2.0*x+0.29)} ps={2*(2.0*x+0.29)} $ two in series, twice the unit inverter
XMP3 y b top vdd sky130_fd_pr__pfet_01v8 w={2.0*x} l=0.15 ad={0.58*x} as={0.58*x} pd={2*(2.0*x+0.29)} ps={2*(2.0*x+0.29)} $ two in series, twice the unit inverter
.ends pfd_aoi21

* Rising-edge flip-flop with D high and an asynchronous reset
* The master is transparent while clk is low and cleared by rst, so an edge that
* arrives during reset is lost and no pulse follows the release of rst.
.subckt pfd_flop clk rst q vdd vss
XMASTER clk mb rst m vdd vss pfd_aoi21
XHOLD m mb vdd vss pfd_inv
XSET clk m q qb vdd vss pfd_aoi21 x=2
* The pull-up is 1.5 times the pull-down's scale so that q is near the rail when rst arrives.
* At x=2 q was still 0.15 V low 300 ps after it rose, so the flop set later ended its pulse
* up to 9 ps sooner, and the charge near zero phase error was a tenth steeper.
XOUT rst qb q vdd vss pfd_nor2 x=2 xp=3
.ends pfd_flop

* True and complement outputs with aligned edges
* The last stages are 2/4 um so that the pump's unequal gate loads (4 to 10 fF) move the edges by under 7 ps, tables/inverter_tt.csv.
.subckt pfd_driver q out outb vdd vss
XA q n1 vdd vss pfd_inv wn=1 wp=2
XB n1 out vdd vss pfd_inv wn=2 wp=4
XMN q vdd n2 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ pass gate in place of one inverter delay
XMP q vss n2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate in place of one inverter delay
XC n2 outb vdd vss pfd_inv wn=2 wp=4
.ends pfd_driver

.subckt pfd vdd vss ref fb en up upb dn dnb
XUP ref rst qup vdd vss pfd_flop
XDN fb rst qdn vdd vss pfd_flop

* reset when both are high or en is low
XBOTH qup qdn both vdd vss pfd_nand2
XD1 both d1 vdd vss pfd_inv wn=2 wp=4
XCD d1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF, about 28 ps behind the 2/4 um inverter at 10 fF, tables/inverter_tt.csv
XD2 d1 d2 vdd vss pfd_inv wn=1.5 wp=3
XRST d2 en rst vdd vss pfd_nand2 x=3

* outputs
XUPO qup up upb vdd vss pfd_driver
XDNO qdn dn dnb vdd vss pfd_driver
.ends pfd
