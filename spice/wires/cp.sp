* Estimated wire loads of the charge pump
.subckt cp_wires vss iref pbc nbc nb yu xs pu ns dump gd rep vg sw_up_out sw_up_dump sw_dn_out sw_dn_dump out
C1 iref vss 5f
C2 pbc vss 5f
C3 nbc vss 5f
C4 nb vss 5f
C5 yu vss 3f
C6 xs vss 3f
C7 pu vss 3f
C8 ns vss 3f
C9 dump vss 5f
C10 gd vss 2f
C11 rep vss 2f
C12 vg vss 5f
C13 sw_up_out vss 2f
C14 sw_up_dump vss 2f
C15 sw_dn_out vss 2f
C16 sw_dn_dump vss 2f
C17 out vss 5f
.ends cp_wires
