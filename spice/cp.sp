* Cascoded current-steering charge pump

* Inverter
.subckt cp_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 28 ps into 2 fF, tables/inverter_tt.csv
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the NMOS, tables/inverter_tt.csv
.ends cp_inv

* Two-input NAND
.subckt cp_nand2 a b y vdd vss x=1
XMN1 y a mid vss sky130_fd_pr__nfet_01v8 w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2*(1.0*x+0.29)} ps={2*(1.0*x+0.29)} $ series pair at twice the unit inverter
XMN2 mid b vss vss sky130_fd_pr__nfet_01v8 w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2*(1.0*x+0.29)} ps={2*(1.0*x+0.29)} $ series pair at twice the unit inverter
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2*(1.0*x+0.29)} ps={2*(1.0*x+0.29)} $ unit inverter pull-up
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2*(1.0*x+0.29)} ps={2*(1.0*x+0.29)} $ unit inverter pull-up
.ends cp_nand2

* Two-input NOR
.subckt cp_nor2 a b y vdd vss x=1
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w={0.5*x} l=0.15 ad={0.145*x} as={0.145*x} pd={2*(0.5*x+0.29)} ps={2*(0.5*x+0.29)} $ unit inverter pull-down
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w={0.5*x} l=0.15 ad={0.145*x} as={0.145*x} pd={2*(0.5*x+0.29)} ps={2*(0.5*x+0.29)} $ unit inverter pull-down
XMP1 y a mid vdd sky130_fd_pr__pfet_01v8 w={2.0*x} l=0.15 ad={0.58*x} as={0.58*x} pd={2*(2.0*x+0.29)} ps={2*(2.0*x+0.29)} $ series pair at twice the unit inverter
XMP2 mid b vdd vdd sky130_fd_pr__pfet_01v8 w={2.0*x} l=0.15 ad={0.58*x} as={0.58*x} pd={2*(2.0*x+0.29)} ps={2*(2.0*x+0.29)} $ series pair at twice the unit inverter
.ends cp_nor2

* Three-input NAND, a nearest the output
.subckt cp_nand3 a b c y vdd vss x=1
XMN1 y a mid1 vss sky130_fd_pr__nfet_01v8 w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2*(1.0*x+0.29)} ps={2*(1.0*x+0.29)} $ same stack width as the NAND2, so the turn-off edge is the slow one
XMN2 mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2*(1.0*x+0.29)} ps={2*(1.0*x+0.29)} $ same stack width as the NAND2
XMN3 mid2 c vss vss sky130_fd_pr__nfet_01v8 w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2*(1.0*x+0.29)} ps={2*(1.0*x+0.29)} $ same stack width as the NAND2
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2*(1.0*x+0.29)} ps={2*(1.0*x+0.29)} $ unit inverter pull-up
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2*(1.0*x+0.29)} ps={2*(1.0*x+0.29)} $ unit inverter pull-up
XMP3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={1.0*x} l=0.15 ad={0.29*x} as={0.29*x} pd={2*(1.0*x+0.29)} ps={2*(1.0*x+0.29)} $ unit inverter pull-up
.ends cp_nand3

* Three-input NOR, a nearest the output
.subckt cp_nor3 a b c y vdd vss x=1
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w={0.5*x} l=0.15 ad={0.145*x} as={0.145*x} pd={2*(0.5*x+0.29)} ps={2*(0.5*x+0.29)} $ unit inverter pull-down
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w={0.5*x} l=0.15 ad={0.145*x} as={0.145*x} pd={2*(0.5*x+0.29)} ps={2*(0.5*x+0.29)} $ unit inverter pull-down
XMN3 y c vss vss sky130_fd_pr__nfet_01v8 w={0.5*x} l=0.15 ad={0.145*x} as={0.145*x} pd={2*(0.5*x+0.29)} ps={2*(0.5*x+0.29)} $ unit inverter pull-down
XMP1 y a mid1 vdd sky130_fd_pr__pfet_01v8 w={2.0*x} l=0.15 ad={0.58*x} as={0.58*x} pd={2*(2.0*x+0.29)} ps={2*(2.0*x+0.29)} $ same stack width as the NOR2, so the turn-off edge is the slow one
XMP2 mid1 b mid2 vdd sky130_fd_pr__pfet_01v8 w={2.0*x} l=0.15 ad={0.58*x} as={0.58*x} pd={2*(2.0*x+0.29)} ps={2*(2.0*x+0.29)} $ same stack width as the NOR2
XMP3 mid2 c vdd vdd sky130_fd_pr__pfet_01v8 w={2.0*x} l=0.15 ad={0.58*x} as={0.58*x} pd={2*(2.0*x+0.29)} ps={2*(2.0*x+0.29)} $ same stack width as the NOR2
.ends cp_nor3

* Rail-to-rail transconductor, NMOS and PMOS pairs into one output
* The defaults are the replica amplifier's, 2.5 uA in each tail.
.subckt cp_ota inp inn out vdd vss iref nb wtp=2.5 wtn=0.75 wnp=1 wpp=5 wlp=1 wln=0.5
XMTN tn nb vss vss sky130_fd_pr__nfet_01v8 w={wtn} l=1 ad={0.29*wtn} as={0.29*wtn} pd={2*(wtn+0.29)} ps={2*(wtn+0.29)} $ NMOS unit scaled, 3.3 uA/um
XMNA a inp tn vss sky130_fd_pr__nfet_01v8 w={wnp} l=0.5 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)} $ gm/ID 19 at L=0.5, 1.0 uA/um, tables/nfet_01v8_tt.csv
XMNB out inn tn vss sky130_fd_pr__nfet_01v8 w={wnp} l=0.5 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)} $ gm/ID 19 at L=0.5, 1.0 uA/um, tables/nfet_01v8_tt.csv
XMLA a a vdd vdd sky130_fd_pr__pfet_01v8 w={wlp} l=0.3 ad={0.29*wlp} as={0.29*wlp} pd={2*(wlp+0.29)} ps={2*(wlp+0.29)} $ gm/ID 13.6 at L=0.3, 1.3 uA/um, tables/pfet_01v8_tt.csv
XMLB out a vdd vdd sky130_fd_pr__pfet_01v8 w={wlp} l=0.3 ad={0.29*wlp} as={0.29*wlp} pd={2*(wlp+0.29)} ps={2*(wlp+0.29)} $ gm/ID 13.6 at L=0.3, 1.3 uA/um, tables/pfet_01v8_tt.csv
XMTP tp iref vdd vdd sky130_fd_pr__pfet_01v8 w={wtp} l=1 ad={0.29*wtp} as={0.29*wtp} pd={2*(wtp+0.29)} ps={2*(wtp+0.29)} $ PMOS unit scaled, 1.0 uA/um
XMPA c inp tp vdd sky130_fd_pr__pfet_01v8 w={wpp} l=0.3 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)} $ gm/ID 16.3 at L=0.3, 0.28 uA/um, tables/pfet_01v8_tt.csv
XMPB out inn tp vdd sky130_fd_pr__pfet_01v8 w={wpp} l=0.3 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)} $ gm/ID 16.3 at L=0.3, 0.28 uA/um, tables/pfet_01v8_tt.csv
XMLC c c vss vss sky130_fd_pr__nfet_01v8 w={wln} l=1 ad={0.29*wln} as={0.29*wln} pd={2*(wln+0.29)} ps={2*(wln+0.29)} $ gm/ID 11 at L=1, 3.6 uA/um, tables/nfet_01v8_tt.csv
XMLD out c vss vss sky130_fd_pr__nfet_01v8 w={wln} l=1 ad={0.29*wln} as={0.29*wln} pd={2*(wln+0.29)} ps={2*(wln+0.29)} $ gm/ID 11 at L=1, 3.6 uA/um, tables/nfet_01v8_tt.csv
.ends cp_ota

.subckt cp vdd vss up upb dn dnb en iref out

* reference diode, cascoded like the pump sources
XMD yd iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS unit 10 uA, gm/ID 11.1 at L=1, 0.9 uA/um, tables/pfet_01v8_tt.csv
XMDC iref pbc yd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ PMOS cascode unit, gm/ID 13.9 at L=0.5, 0.8 uA/um, tables/pfet_01v8_tt.csv

* NMOS bias, self-biased cascode
* The feed device has no cascode, so the bias starts while pbc is still high.
XMP1 nbc iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS unit, 10 uA
XR1 nbc nb vss sky130_fd_pr__res_high_po w=0.35 l=23 $ 25 kOhm, 0.25 V of NMOS cascode headroom at 10 uA
XMN1C nb nbc x1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS cascode unit, gm/ID 15.8 at L=0.5, 2.5 uA/um, tables/nfet_01v8_tt.csv
XMN1 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NMOS unit 10 uA, gm/ID 11 at L=1, 3.6 uA/um, tables/nfet_01v8_tt.csv

* PMOS cascode bias
XMP3 y3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS unit, 10 uA
XMP3C pb pbc y3 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ PMOS cascode unit
XR3 pb pbc vss sky130_fd_pr__res_high_po w=0.35 l=23 $ 25 kOhm, 0.25 V of PMOS cascode headroom at 10 uA
XMN3 pbc nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NMOS unit, 10 uA

* up source
* Five separate units, because the model's current is not linear in w and each unit has its own mismatch.
XMU1 yu iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS unit
XMU2 yu iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS unit
XMU3 yu iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS unit
XMU4 yu iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS unit
XMU5 yu iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS unit
XMUC pu pbc yu vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=5 $ five PMOS cascode units
XSUO out sw_up_out pu vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, 0.16 V drop at 50 uA with out at 1.25 V
XSUD dump sw_up_dump pu vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the out switch

* down sink
XMS1 xs vg vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NMOS unit
XMS2 xs vg vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NMOS unit
XMS3 xs vg vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NMOS unit
XMS4 xs vg vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NMOS unit
XMS5 xs vg vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NMOS unit
XMSC ns nbc xs vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 $ five NMOS cascode units
XSDO out sw_dn_out ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, full drive with out at 0.45 V
XSDD dump sw_dn_dump ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the out switch

* replica, a copy of the main branch with its switches held on
XMRU1 yr iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS unit
XMRU2 yr iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS unit
XMRU3 yr iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS unit
XMRU4 yr iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS unit
XMRU5 yr iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS unit
XMRUC pr pbc yr vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=5 $ five PMOS cascode units
XSRU rep vss pr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the out switch
XSRD rep vdd nr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the out switch
XMRDC nr nbc xr vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 $ five NMOS cascode units
XMRD1 xr vg vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NMOS unit
XMRD2 xr vg vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NMOS unit
XMRD3 xr vg vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NMOS unit
XMRD4 xr vg vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NMOS unit
XMRD5 xr vg vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NMOS unit

* replica amplifier drives the sink gates
* The sinks form its second stage, so the Miller capacitor splits the poles.
XAREP rep out vg vdd vss iref nb cp_ota
XCC vg rep sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF puts the replica loop near 13 MHz, a sixth of the sinks' pole

* dump follows out, a second amplifier like the replica's with a class-A output stage
* A one-stage buffer left the dump 12 mV off out at the ends of the range.
* Its pairs and loads are four times the replica amplifier's area to cut the dump's random offset.
XADUMP dump out gd vdd vss iref nb cp_ota wnp=4 wpp=20 wlp=4 wln=2
XMDO dump gd vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 60 uA, gm/ID 10 at L=0.5, 8.9 uA/um, tables/nfet_01v8_tt.csv
XMDL dump iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 $ six PMOS units, 60 uA, covers a 50 uA up pulse
XCDM gd dump sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ Miller, 0.5 pF, same loop as the replica's
XCD dump vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF holds the dump through a pulse

* switch gates, cross-coupled in pairs
* Each gate that turns a switch off waits for the gate that turns the other switch of its pair on,
* so pu and ns float only briefly. With plain gates ns fell by 0.12 V at every down pulse, and the
* sink took that charge back from out. en low turns both dumps on, and the PFD then holds up and dn low.
* All four gates are three times the unit gate, for their extracted lines of 15 to 21 fF.
XENB en enb vdd vss cp_inv
XGUO up sw_up_dump sw_up_out vdd vss cp_nor2 x=3 $ fast fall turns the up out switch on
XGUD upb sw_up_out enb sw_up_dump vdd vss cp_nor3 x=3 $ rises once sw_up_out is low
XGDD dn sw_dn_out en sw_dn_dump vdd vss cp_nand3 x=3 $ falls once sw_dn_out is high
XGDO dnb sw_dn_dump sw_dn_out vdd vss cp_nand2 x=3 $ fast rise turns the down out switch on
.ends cp
