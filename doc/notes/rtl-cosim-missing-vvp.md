# ngspice with a missing vvp

When the d_cosim object named in sim_args does not exist, ngspice prints "Unable to open input file" and a mismatch of 14 inputs against 0, then either exits with status 0 or, with slow input edges, runs without end. Neither outcome shows as a failure. The cosimulation test therefore checks that the vvp exists before it starts ngspice, runs it under a time limit, and treats those messages as errors.
