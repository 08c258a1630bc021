# Unequal up and down charge for equal pulses

With equal up and dn pulses from the PFD at zero phase error, the pump first put -0.47 fC a cycle on out at 0.85 V, tt, the same as dn lasting 9.5 ps longer than up. The PMOS out switch conducts only while its gate is well below its source and the NMOS out switch only while its gate is well above, so the same edge rates give them different conduction windows. The NAND that drives the up out switch is now 2.9 times the unit, which with the final PFD leaves 0.10 fC at tt, -0.22 fC at ss and 0.54 fC at ff at 0.85 V. The balance depends on the PFD's output edges, so it must be checked again whenever the PFD drivers change.
