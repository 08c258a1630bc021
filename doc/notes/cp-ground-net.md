# Pump switch gate shorted to ground

A first DC run of the pump left the down sink's dump switch off at all times. Its gate net was named `gnd`, which ngspice treats as a second name for node 0. The four switch gate nets are now named `sw_up_out`, `sw_up_dump`, `sw_dn_out` and `sw_dn_dump`.
