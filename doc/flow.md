# Logic implementation flow

The logic, `sscg_logic`, is taken from its SystemVerilog to a routed and extracted block by the kit's stock OpenROAD flow (OpenROAD-flow-scripts on sky130hd). Its timing is then read at the slow and fast corners, one corner in each OpenROAD session, with a 5% on-chip-variation derate, and its power is read at the typical corner. The flow is the `flow` testbench in `signoff/sscg.toml`, and its figures are held to the rows `flow_violations`, `flow_setup`, `flow_hold`, `flow_derate` and `logic_power`.

## Running the flow

You can run the flow alone with `make flow`, which works in `build/flow`, or as the testbench with:

    signoff sim signoff/sscg.toml flow --out build/work/flow/sim

The testbench has no corners of its own, because the flow times its own slow and fast corners and reports power at the typical one. The flow's tree under `$FLOW_HOME` is only read, and everything it writes goes under the work folder (`orfs/` in the output folder). The script exits non-zero, and prints no figure, when the flow fails, when a report is missing or when a line that it reads can't be parsed.

| File | Contents |
|---|---|
| `flow/run.py` | Runs the flow to the extracted block, then `final.tcl` at each corner, and prints the figures and its own CPU minutes |
| `flow/config.mk` | The design's flow settings: sources, corners, margins, die |
| `flow/constraints.sdc` | Clocks, crossings, port delays and derate |
| `flow/post_cts.tcl` | Timing repair after the clock tree, with the constraints read again |
| `flow/final.tcl` | Final timing at one corner, the cell count and area, and power at the typical corner |
| `flow/report.py` | Reads the routing log, the written SDC and the three corner reports |

The steps are those of the stock flow: synthesis in Yosys through `read_slang`, floorplan, placement, clock tree synthesis, global and detailed routing, fill and extraction with the platform's OpenRCX rules. The flow runs on two threads. The GDS is not merged, and the flow's `make lvs` is not run because it fails as installed.

The core is 30% filled at a placement density of 0.50, and every cell is padded by two sites on each side in global placement and by one in detailed placement. The block is small and its routing is not congested (global routing uses about a sixth of the resources), so most of the flow's time goes to pin access and to the detailed router's first passes. Cells that do not abut need fewer access patterns and leave the router fewer violations after its first pass. The detailed router also takes the access points that global routing has already written into the database (`-no_pin_access` in `DETAILED_ROUTE_ARGS`), instead of running pin access a second time. The settings that were tried are recorded with their times and slacks in "Flow run time: attempts".

## Corners

The kit's sky130hd library has no view at the specification's supply ends of 1.71 and 1.89 V with -40 and 125 C, so the nearest views outside them are used. The slow view's supply is 0.11 V below the specification's lowest, and its temperature is 25 C short of 125 C.

| Corner | Liberty | Used for |
|---|---|---|
| slow | `sky130_fd_sc_hd__ss_100C_1v60` | repair and setup and hold timing |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95` | repair and setup and hold timing |
| typical | `sky130_fd_sc_hd__tt_025C_1v80` | synthesis and power |

The flow repairs both timing corners together (`CORNERS = slow fast`) with 0.1 ns of setup and hold margin. It skips its own repair after the clock tree, and `post_cts.tcl` reads the constraints again with the tree built, so that the clocks are propagated, before it repairs and legalises. The clock tree is built from `sky130_fd_sc_hd__clkbuf_8` alone and without dummy loads (`CTS_ARGS` in `flow/config.mk`), which gave 0.18 mW less power for about 35 ps more skew. The tree tool clusters a clock's sinks first once the clock has more than 200 flip-flops, and at 202 flip-flops on ref the tree grew from 17 to 24 large buffers and the router stalled on two spacing violations, so the logic keeps ref at 195 flip-flops. The extracted wires are one set at the rules' nominal values, and serve both corners.

## Constraints

The clocks are asynchronous to each other. fb runs at 37.5 MHz in lock and is timed at 81 MHz, the top of the band search in the architecture's Logic section. The fastest band that the oscillator testbench finds at any crossing (1136 MHz, divided by the search's modulus of 20) gives only 57 MHz.

| Item | Constraint | Reason |
|---|---|---|
| ref | 26.667 ns (37.5 MHz) | the reference |
| fb | 12.346 ns (81 MHz) | top of the band search |
| uncertainty | 0.10 ns setup, 0.05 ns hold | margin on both clocks |
| derate | 0.95 early, 1.05 late, on cells and nets | on-chip variation |
| ref and fb crossings | max delay 12.346 ns without clock latency, no hold check | the Gray count into the reference domain's synchroniser, the mode bits into the modulator's synchronisers and the held profile value |
| modulator datapath | two fb periods for setup, hold at the launch edge | profile count and accumulators to the accumulators and p, which only carry data in fractional mode |
| `reset`, `cmp` | referred to ref, max delay 12.346 ns, no hold check | released or sampled through two-stage chains |
| `address`, `write_enable`, `write_data` | input delay 8.0 ns max, 0 min, on ref | register bus from logic on ref, 30% of the period outside |
| `read_data` | output delay 8.0 ns max, 0 min, on ref | read by logic on ref, 30% of the period outside |
| controls and status | output delay 8.0 ns max, 0 min, on ref | `bias_en`, `settle`, `preset`, `loop_en`, `band`, `trim`, `trim_side`, `locked`, `ready`, `cal_fail` and `trim_fail` |
| `p[3:0]` | output delay 9.346 ns max, 0 min, on fb | p must settle within 3 ns of fb rising at the port, and must not change before it |
| ports | driven by `sky130_fd_sc_hd__buf_2`, 10 fF load | |

The p window follows from the divider. The chain reads p from 4.03 ns after fb at ff and 1.75 GHz (3.94 ns at the ff_hot crossing), and the divider testbench counts every modulus right with p up to 3 ns after fb. Because the clocks are propagated, the arrival at p includes fb's tree, and the requirement counts from fb at the port.

No clock groups are declared, because OpenSTA ignores a max delay between clocks in different asynchronous groups, and the Gray count would then cross with no bound on the skew between its bits. The max delays and hold false paths between the two clocks treat them as asynchronous all the same.

The modulator's datapath (the multiplication by the step, three chained 24-bit additions and the correction) takes about 23 ns at the slow corner. It only carries data in fractional mode, which starts once the loop is closed on the band found, with fb within a few percent of 37.5 MHz. During the band search the accumulators are held clear and p is held at 4. Two fb periods at 81 MHz (24.7 ns) are still shorter than the 26.7 ns of lock.

## Results

The figures below come from the `flow` testbench in the sign-off run of commit fed24ad (`.ci/run` in a fresh clone, confined to two cores), and are read on the extracted block. The worst setup slack at both corners is the p window, and the worst hold slack at both corners is a removal check of a reset release.

| Figure | Value | Row |
|---|---|---|
| Violations after detailed routing, with antenna nets (`route_violations`) | 0 | `flow_violations`, at most 0 |
| Worst setup slack of both corners (`setup_slack_ns`) | 0.332 ns | `flow_setup`, at least 0 |
| Worst hold slack of both corners (`hold_slack_ns`) | 0.124 ns | `flow_hold`, at least 0 |
| Derate in the flow's written SDC (`derate_pct`) | 5% | `flow_derate`, at least 5% |
| Power at the typical corner (`power_mw`) | 1.87 mW | `logic_power`, at most 2 mW |
| Logic cells, without taps and fill (`cells`) | 2078 | |
| Their area (`area_um2`) | 21448 um2 | |
| Die | 258.8 x 258.8 um, core 256.2 x 253.0 um, 35% of the core used by the cells | |
| CPU time of the testbench (`cpu_minutes`) | 7.7 minutes | |

| Corner | Setup slack | Worst setup path | Hold slack | Worst hold path |
|---|---|---|---|---|
| slow | 0.332 ns | `shaper.p[2]` to `p[2]`, arriving 2.57 ns after fb | 0.325 ns | removal at `shaper.shaper.accumulator3[2]` from `edges_fb.release_fb.chain[1]` |
| fast | 2.019 ns | `shaper.p[2]` to `p[2]` | 0.124 ns | removal at `shaper.shaper.accumulator3[2]` from `edges_fb.release_fb.chain[1]` |

At the slow corner the register bus's path from `address[2]` to `read_data[2]` has 6.31 ns of slack, and the worst recovery check (`edges_fb.release_fb.chain[1]` to `shaper.p[2]`) has 9.24 ns. Neither timing corner has a slew, capacitance or fanout violator. The modulator's two-cycle paths were last read in a separate OpenROAD session on the extracted block of the run at commit 3451496, at the slow corner: the longest, from `shaper.triangle.count[5]` to `shaper.p[2]`, arrived 23.86 ns after fb with 1.41 ns of slack. The duty trim tracking does not touch the modulator, and that session was not repeated.

The testbench took 7.7 CPU minutes on two threads in that run, against 17.0 with the smaller die of the run of commit ca3b271, in which the stock flow ran pin access twice (about 4 CPU minutes each time) and the detailed router needed four full passes. The die and the router's reuse of pin access are described under Running the flow, and every setting tried is in "Flow run time: attempts".

## Power

Power is read at the typical corner on the extracted block, in lock with the modulator running. Both clocks are set to 37.5 MHz, and every net that is not a clock is given 0.5 transitions per clock cycle with a duty of 0.5 (`set_power_activity -global`). That is the rate of a random bit, which suits the MASH accumulators and overstates the reference domain, whose counters and state change far less often in lock. A separate OpenROAD session on the extracted block of the run at commit 3451496 (1.78 mW at 0.5 transitions per cycle), with 0.2 transitions per cycle, gave 1.22 mW.

## Limits of this run

- The timing corners are the kit's nearest views, not the specification's supply and temperature ends.
- One extraction at nominal wire values serves both corners.
- The switching activity is stated, not simulated.
- The crossings' bound covers the skew between the Gray bits. The synchronisers' settling time is not analysed.
- The GDS, DRC and LVS of the logic block are not part of this testbench.
