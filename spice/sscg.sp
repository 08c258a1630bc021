* Spread-spectrum clock generator top
.subckt sscg vdd vss ref bias_en loop_en preset settle b0 b1 b2 b3 b4 p0 p1 p2 p3
+ t0 t1 t2 t3 t4 t5 side fb clk_out cmp vctrl

* bias
Xbias vdd vss bias_en icp ivco idcc vmid bias

* phase detector and pump
Xpfdcp vdd vss ref fb loop_en icp vcp pfdcp

* filter
Xlf vdd vss preset vmid vcp vctrl lf

* oscillator and divider chain
Xvco vdd vss vctrl b0 b1 b2 b3 b4 ivco settle vmid vco_out vco
Xmmd vdd vss vco_out p0 p1 p2 p3 fb mmd

* duty-cycle corrector and output buffer
Xdcc vdd vss vco_out t0 t1 t2 t3 t4 t5 idcc ref vmid clk_out cmp dcc_out side vloc dcc
Xoutbuf vloc vss dcc_out clk_out outbuf
.ends sscg
