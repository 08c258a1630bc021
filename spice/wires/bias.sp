* Bias generator wire loads
.subckt bias_wires vss enb ngate pgate nrs st su1 dtop vmref vrefcp ctail cd1 gcp xcp pcp ncp btail bd1 vcz vga vgb vgp icp ivco idcc vmid

* load the local nets
Cenb enb vss 3f
Cngate ngate vss 8f
Cpgate pgate vss 8f
Cnrs nrs vss 2f
Cst st vss 2f
Csu1 su1 vss 1f
Cdtop dtop vss 2f
Cvmref vmref vss 4f
Cvrefcp vrefcp vss 4f
Cctail ctail vss 2f
Ccd1 cd1 vss 2f
Cgcp gcp vss 3f
Cxcp xcp vss 4f
Cpcp pcp vss 3f
Cncp ncp vss 3f
Cbtail btail vss 2f
Cbd1 bd1 vss 2f
Cvcz vcz vss 2f
Cvga vga vss 4f
Cvgb vgb vss 2f
Cvgp vgp vss 2f

* load the routes to the other blocks
Cicp icp vss 20f
Civco ivco vss 20f
Cidcc idcc vss 20f
Cvmid vmid vss 30f
.ends bias_wires
