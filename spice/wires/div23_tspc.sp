* TSPC 2/3 cell wire loads

.subckt div23_tspc_wires vss x q1 q1s q2 qb out m1 m1s m2 mb modout
C1 x vss 0.5f
C2 q1 vss 0.8f
C3 q1s vss 0.3f
C4 q2 vss 0.8f
C5 qb vss 1.2f
C6 out vss 2f
C7 m1 vss 0.8f
C8 m1s vss 0.3f
C9 m2 vss 0.8f
C10 mb vss 0.8f
C11 modout vss 1.5f
.ends div23_tspc_wires
