# Via pads grown into the neighbouring spines

The first wiring of the channel between the PFD and the pump put its met3-to-met4 vias on pads that grow along x to meet met3's least area of 0.24 um2. At the pump's spines, 0.8 um apart, each pad reached 0.75 um across and came within 0.3 um of the next spine (m3.2 in KLayout, met3.2 in Magic). The via stacks at the spines and at the PFD's risers now grow their pads along y, in the spine's own direction.
