* Phase detector and charge pump, the drawn cell
.subckt pfdcp vdd vss ref fb en iref out
Xpfd vdd vss ref fb en up upb dn dnb pfd
Xcp vdd vss up upb dn dnb en iref out cp
.ends pfdcp
