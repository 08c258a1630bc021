* Duty-cycle corrector wire loads of the plate-window attempt, not used by any bench

.subckt dcc_wires vss x0 x1 x2 a c ab cb q qb y out ps pr ibias s1 s2 sense h1 h2 half xp xn on op d db cmp x3 eq eqb wy en g0 g1 g2 g3 g4 g5 nb0 nb1 nb2 nb3 nb4 nb5 wa wb wl le leb
C1 x0 vss 1f
C2 x1 vss 2f
C3 x2 vss 2f
C4 a vss 5f
C5 c vss 6f
C6 ab vss 1f
C7 cb vss 1f
C8 q vss 1f
C9 qb vss 1f
C10 y vss 1f
C11 out vss 3f
C12 ps vss 2f
C13 pr vss 2f
C14 ibias vss 4f
C15 s1 vss 2f
C26 s2 vss 2f
C16 sense vss 3f
C17 h1 vss 2f
C27 h2 vss 2f
C18 half vss 3f
C19 xp vss 1f
C20 xn vss 1f
C21 on vss 1f
C22 op vss 1f
C23 d vss 0.5f
C24 db vss 0.5f
C25 cmp vss 2f
C28 x3 vss 2f
C29 eq vss 1f
C30 eqb vss 1f
C31 wy vss 1f
C32 en vss 2f
C33 wa vss 1f
C34 wb vss 1f
C35 wl vss 1f
C36 le vss 1.5f
C37 leb vss 1.5f
C38 nb0 vss 1f
C39 nb1 vss 1f
C40 nb2 vss 1f
C41 nb3 vss 1f
C42 nb4 vss 1f
C43 nb5 vss 1f
C44 g0 vss 1f
C45 g1 vss 1f
C46 g2 vss 1f
C47 g3 vss 1f
C48 g4 vss 1.5f
C49 g5 vss 2f
.ends dcc_wires
