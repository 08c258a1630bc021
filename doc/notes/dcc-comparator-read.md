# Trim search one decision behind at ss

The dcc testbench first read the comparator 3 ns after ref rose. At ss the comparator takes 3.4 ns to decide, because the clock's kickback pulls both inputs down by about 200 mV, so each read returned the previous cycle's decision and the search ended at 48.19% with a 58% input and 50.90% with a 42% input. The testbench now reads the comparator 8 ns after ref rises, and the logic reads it a whole reference cycle later through its synchroniser.
