* Estimated wire loads of the PFD
.subckt pfd_wires vss qup qdn rst both d1 d2 up upb dn dnb
C1 qup vss 2f
C2 qdn vss 2f
C3 rst vss 3f
C4 both vss 1f
C5 d1 vss 1f
C6 d2 vss 1f
C7 up vss 3f
C8 upb vss 3f
C9 dn vss 3f
C10 dnb vss 3f
.ends pfd_wires
