# Final timing and power at one corner

# Load the routed design with this corner's Liberty and the extracted wires
set results $::env(SSCG_RESULTS)
read_liberty $::env(SSCG_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

puts "corner $::env(SSCG_CORNER)"
puts "liberty [file tail $::env(SSCG_LIBERTY)]"

# Report the worst slacks and the paths behind them
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay max -to [get_ports {p[*]}] -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Count cells and area
set instances [get_cells *]
set area 0.0
set count 0
foreach instance $instances {
  set master [get_property $instance ref_name]
  if { [regexp {tapvpwrvgnd|fill|decap} $master] } {
    continue
  }
  set area [expr { $area + [get_property [get_lib_cells */$master] area] }]
  incr count
}
puts "logic cells $count"
puts "logic area_um2 [format %.1f $area]"

# Power in lock with the modulator running
if { [info exists ::env(SSCG_POWER)] } {
  set lock_period 26.667
  create_clock -name ref -period $lock_period [get_ports ref_in]
  create_clock -name fb -period $lock_period [get_ports fb]
  set_propagated_clock [all_clocks]
  set_power_activity -global -activity $::env(SSCG_POWER) -duty 0.5
  report_power -digits 6
}
