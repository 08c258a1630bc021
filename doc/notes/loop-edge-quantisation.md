# Time-step error on behavioural edges

In the first behavioural loop the phase error at lock moved in steps of 20 ps, the largest time step. The PFD and divider stand-ins took their edges from adc_bridges, which report a crossing at the next time point, so every fb edge and pump pulse carried up to one step of error. Both stand-ins now gate the analog input edge itself: a digital state opens a gate half a cycle early, and the output follows the input's own crossing, so the error at lock settles smoothly to under 1 ps.
