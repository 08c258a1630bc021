# Trim decisions following the previous code

The first sense path (two sections of 24 kOhm and 1 pF, slowest pole 62 ns) needs several hundred nanoseconds to settle after a code change, which is far more than the dcc testbench can simulate for 21 decisions. With three short sections (about 2 ns each) and one reference cycle between decisions, the search at tt still judged code 56 below half after code 48 although it gives 50.6%, because the path kept about a third of the previous code's level. An equaliser now shorts each node of the sense path to its twin in the half-supply path once the comparator has decided, so the difference starts from zero in every reference cycle and a decision sees only the code under trial. The equaliser is started by the comparator's own latch rather than by a delayed clock, because the comparator takes up to 3.4 ns to decide at ss.
