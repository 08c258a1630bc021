# Timing repair after the clock tree

# Read the constraints again with the tree built, then repair both corners
set ::clock_tree_built 1
source $::env(SSCG_SDC)
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after repair failed: $message"
}
check_placement -verbose
