* Duty-cycle corrector wire loads

.subckt dcc_wires vss x1 xd a1 b1 c1 a2 b2 c2 out sn1 sn2 d1 d2 gp q r ts pe po ck ckb ibias s1 s2 sense h1 h2 half xp xn on op d db cmp eq eqb
C1 x1 vss 3f
C2 xd vss 1f
C3 a1 vss 3f
C4 b1 vss 1f
C5 c1 vss 2f
C6 a2 vss 3f
C7 b2 vss 1f
C8 c2 vss 2f
C9 out vss 3f
C10 sn1 vss 2f
C11 sn2 vss 2f
C12 d1 vss 5f
C13 d2 vss 5f
C14 gp vss 10f
C15 q vss 2f
C16 r vss 3f
C17 ts vss 2f
C18 pe vss 1f
C19 po vss 1f
C20 ck vss 4f
C21 ckb vss 4f
C22 ibias vss 4f
C23 s1 vss 2f
C24 s2 vss 2f
C25 sense vss 3f
C26 h1 vss 2f
C27 h2 vss 2f
C28 half vss 3f
C29 xp vss 1f
C30 xn vss 1f
C31 on vss 1f
C32 op vss 1f
C33 d vss 0.5f
C34 db vss 0.5f
C35 cmp vss 2f
C36 eq vss 1f
C37 eqb vss 1f
.ends dcc_wires
