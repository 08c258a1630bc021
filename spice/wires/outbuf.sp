* Output clock buffer wire loads

.subckt outbuf_wires vss mid out
C1 mid vss 2f
C2 out vss 5f
.ends outbuf_wires
