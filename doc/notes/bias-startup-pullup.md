# Start-up pull-up length

The first start-up circuit used a 0.42/20 um PMOS as the weak pull-up on the start node, and ngspice stopped at the ss corner with a fatal model check (negative Pclm for that size). The continuous pfet_01v8 model is not valid at L = 20 um in the ss parameter set. The pull-up is now 0.42/8 um, which passes at every corner and draws 1.0 to 1.9 uA while the core runs.
