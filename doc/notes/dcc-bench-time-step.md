# Cycle duty disturbed at each reference edge

With a 50 ps time step limit the duty of single output cycles in the dcc testbench jumped by up to 0.5% for two or three cycles after every edge of ref, while it held within 0.03% between them at a 20 ps limit. The comparator's clock forces short steps, and the following edges of the output were then placed by the step sequence rather than by the circuit. The limit is now 27 ps (50 steps a cycle), which keeps single cycles within about 0.03% of a 20 ps run at ss.
