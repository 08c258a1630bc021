# sscg_logic timing constraints

current_design sscg_logic

# Clocks
# ref is the 37.5 MHz reference. fb runs at 37.5 MHz in lock and is timed at 81 MHz, the top of
# the band search in the architecture's Logic section. The fastest band that the oscillator
# testbench finds at any crossing (1136 MHz, divided by the search's modulus of 20) gives 57 MHz.
set ref_period 26.667
set fb_period 12.346
create_clock -name ref -period $ref_period [get_ports ref_in]
create_clock -name fb -period $fb_period [get_ports fb]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Propagate the clocks once the tree is built (the flow reads this file again then)
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# On-chip variation, 5% early and late on cells and nets
set derate_pct 5
set_timing_derate -early -cell_delay [expr { 1.0 - $derate_pct / 100.0 }]
set_timing_derate -early -net_delay [expr { 1.0 - $derate_pct / 100.0 }]
set_timing_derate -late -cell_delay [expr { 1.0 + $derate_pct / 100.0 }]
set_timing_derate -late -net_delay [expr { 1.0 + $derate_pct / 100.0 }]

# Drive and load at the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Clock domain crossings
# The two clocks are asynchronous. Every path between them is bounded by one fb period with the
# clock latency left out, and has no hold check. The crossings are the Gray count of fb into
# the reference domain's two-stage synchroniser (its bits must arrive within one fb period of
# each other), the mode bits into the modulator's two-stage synchronisers, and the held
# profile value, a static register setting that the profile samples without one.
# A clock group is not used because OpenSTA drops a max delay between asynchronous groups.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks ref] -to [get_clocks fb]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# Modulator datapath
# The profile count and the MASH accumulators reach the accumulators and p only in fractional
# mode, which starts once the loop is closed on the band found, with fb within a few percent of
# 37.5 MHz. During the band search the accumulators are held clear and p at 4, so these paths
# get two fb periods at 81 MHz (24.7 ns), which is within the 26.7 ns of lock.
set modulator_sources [get_cells {shaper.triangle.count* shaper.shaper.*}]
set modulator_targets [get_cells {shaper.shaper.* shaper.p*}]
set_multicycle_path -setup 2 -from $modulator_sources -to $modulator_targets
set_multicycle_path -hold 1 -from $modulator_sources -to $modulator_targets

# Asynchronous inputs
# reset is released through a two-stage chain in each domain, and cmp enters a two-stage
# synchroniser. Both are referred to ref and bounded by one fb period.
set async_inputs [get_ports {reset cmp}]
set_input_delay 0.0 -clock ref $async_inputs
set_max_delay -ignore_clock_latency $fb_period -from $async_inputs
set_false_path -hold -from $async_inputs

# Register bus
# The bus is driven and read by logic on ref, with 30% of the period outside at each end.
set bus_inputs [get_ports {address[*] write_enable write_data[*]}]
set_input_delay -max [expr { 0.3 * $ref_period }] -clock ref $bus_inputs
set_input_delay -min 0.0 -clock ref $bus_inputs
set_output_delay -max [expr { 0.3 * $ref_period }] -clock ref [get_ports {read_data[*]}]
set_output_delay -min 0.0 -clock ref [get_ports {read_data[*]}]

# Controls and status
# The analog blocks and the status flags take the reference domain's outputs, with the same budget.
set ref_outputs [get_ports {bias_en settle preset loop_en band[*] trim[*] trim_side locked ready cal_fail trim_fail}]
set_output_delay -max [expr { 0.3 * $ref_period }] -clock ref $ref_outputs
set_output_delay -min 0.0 -clock ref $ref_outputs

# Modulus window
# The divider chain reads p from about 4 ns after fb rises, so p must settle within 3 ns of
# fb at the port, and must not change before fb rises.
set p_settle 3.0
set_output_delay -max [expr { $fb_period - $p_settle }] -clock fb [get_ports {p[*]}]
set_output_delay -min 0.0 -clock fb [get_ports {p[*]}]
