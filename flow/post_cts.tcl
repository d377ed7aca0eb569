# read the constraints again with the tree built, so that repair sees propagated clocks
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after repair failed: $message"
}
check_placement -verbose
