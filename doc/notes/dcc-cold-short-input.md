# Output stopped at -40 C with a 42% input

In the dcc_temperature testbench at tt (working tree on top of ede35ab, `signoff sim signoff/sscg.toml dcc_temperature --corner tt`), the chain with a 42% input never switched at -40 C. Stage s's ramp runs only while the input is high, and is reset when it falls. With 42% (560 ps high) at -40 C node a peaked at 0.75 V, where the ramp's inverter had only begun to turn (ab fell to 1.76 V), so the latch was never set and the output stayed low at every code. The search then ended at code 63 with the comparator low, the logic's `trim_fail`. A scratch run of the same deck with both chains at 42% gave the same peak on both, so the bias leg does not cause it. At 25 C the same input trims to code 50 or 51. At ss at -40 C the output stopped at both inputs, 42 and 58%, at every code that the search and tracking reached; that case was not examined further.

Not fixed yet. Stage s must reach its trip point within the shortest input high phase at -40 C at every corner, for example with more ramp current or less fixed load on node a, before the duty_swing row can be met.
