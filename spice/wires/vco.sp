* Oscillator wire loads
.subckt vco_wires vss n1 n2 n3 vgnd gn gf pv nv ta tb tc la lb out

* ring
Cn1 n1 vss 4f
Cn2 n2 vss 4f
Cn3 n3 vss 4f
Cvgnd vgnd vss 5f

* current sources
Cgn gn vss 2f
Cgf gf vss 2f
Cpv pv vss 2f
Cnv nv vss 2f
Cta ta vss 2f
Ctb tb vss 2f
Ctc tc vss 2f

* level restorer and the route to the divider and corrector
Cla la vss 1f
Clb lb vss 2f
Cout out vss 10f
.ends vco_wires
