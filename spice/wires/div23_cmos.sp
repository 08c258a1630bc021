* CMOS 2/3 cell wire loads

.subckt div23_cmos_wires vss inb dq qa qab qb q out dm ma mab mb mq modout
C1 inb vss 1.5f
C2 dq vss 0.5f
C3 qa vss 0.5f
C4 qab vss 0.5f
C5 qb vss 0.5f
C6 q vss 1f
C7 out vss 2f
C8 dm vss 0.5f
C9 ma vss 0.5f
C10 mab vss 0.5f
C11 mb vss 0.5f
C12 mq vss 0.5f
C13 modout vss 2f
.ends div23_cmos_wires
