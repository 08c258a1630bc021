* Behavioural loop filter
.subckt lf_beh vdd vss preset vmid vcp vctrl
C1 v1 vss 45p
R2 vcp v1 13.5k
C2 vcp vss 2.5p
R3 vcp vctrl 10k
C3 vctrl vss 1p

* preset of vcp and C1 to vmid
S1 vcp vmid preset vss lf_beh_switch
S2 v1 vmid preset vss lf_beh_switch
.model lf_beh_switch sw vt=0.9 vh=0.05 ron=1k roff=1e12
.ends lf_beh
