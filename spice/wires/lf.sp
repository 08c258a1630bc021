* Loop filter wire loads
.subckt lf_wires vss presetb vcp v1 vctrl
Cpresetb presetb vss 3f
Cvcp vcp vss 10f
Cv1 v1 vss 10f
Cvctrl vctrl vss 10f
.ends lf_wires
