foreach name {SEQUENCER_LIBS SEQUENCER_ODB SEQUENCER_SPEF SEQUENCER_SDC} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}
foreach path [concat $::env(SEQUENCER_LIBS) $::env(SEQUENCER_ODB) $::env(SEQUENCER_SPEF) $::env(SEQUENCER_SDC)] {
  if { ![file readable $path] } {
    error "cannot read $path"
  }
}

foreach lib $::env(SEQUENCER_LIBS) {
  read_liberty $lib
}
read_db $::env(SEQUENCER_ODB)

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $::env(SEQUENCER_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# guards
if { ![check_setup -verbose] } {
  error "the constraints leave paths unchecked"
}
sta::with_output_to_variable annotation { report_parasitic_annotation }
puts -nonewline $annotation
if { [regexp -all {Found 0 (partially )?unannotated drivers} $annotation] != 2 } {
  error "the SPEF does not cover every net"
}

# paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
