* Estimated wire loads of the charge pump
.subckt cp_wires vss pu ns dump rep vg sw_up_out sw_up_dump sw_dn_out sw_dn_dump out
C1 pu vss 3f
C2 ns vss 3f
C3 dump vss 5f
C4 rep vss 2f
C5 vg vss 5f
C6 sw_up_out vss 2f
C7 sw_up_dump vss 2f
C8 sw_dn_out vss 2f
C9 sw_dn_dump vss 2f
C10 out vss 5f
.ends cp_wires
