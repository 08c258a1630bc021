# Unequal up and down charge for equal pulses

With equal up and dn pulses from the PFD at zero phase error, the pump first put -0.47 fC a cycle on out at 0.85 V, tt, the same as dn lasting 9.5 ps longer than up. The PMOS out switch conducts only while its gate is well below its source and the NMOS out switch only while its gate is well above, so the same edge rates give them different conduction windows. The NAND that drives the up out switch was made 2.5 times the unit, which brings the net charge to -0.10 fC at tt, 0.03 fC at ss and -0.05 fC at ff.
