# One corner of the routed logic, timed as signoff times a block; the FLOW_
# variables come from benches/flow_bench.py.
foreach name {FLOW_LIB FLOW_RULES FLOW_ODB FLOW_SDC FLOW_SPEF} {
  if { ![info exists ::env($name)] } {
    error "flow_sta.tcl: $name is not set"
  }
}
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

set ::clock_tree_built 1
source $::env(FLOW_SDC)
# A load set after the parasitics is timed wrongly until they are read again
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]
# The figures hold the derate whatever the SDC says
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay min_max -group_path_count 5 -format end
report_checks -path_delay min_max -fields {slew cap} -digits 3

# Worst slack of the paths that a clock launches or captures, or none
proc clock_worst_slack {clock min_max} {
  set worst ""
  foreach side {-from -to} {
    foreach end [find_timing_paths $side $clock -path_delay $min_max -group_path_count 1] {
      set slack [sta::time_sta_ui [$end slack]]
      if { $worst eq "" || $slack < $worst } {
        set worst $slack
      }
    }
  }
  return [expr { $worst eq "" ? "none" : $worst }]
}

puts "time_unit_s = [sta::unit_scale time]"
puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"
# A register that no clock reaches has no check in the worst slack
set clocked {}
foreach pin [all_registers -clock_pins -clock [all_clocks]] {
  lappend clocked [get_full_name $pin]
}
set unclocked 0
foreach pin [all_registers -clock_pins] {
  if { [get_full_name $pin] ni $clocked } {
    puts "unclocked [get_full_name $pin]"
    incr unclocked
  }
}
puts "unclocked_registers = $unclocked"
foreach clock [all_clocks] {
  puts "clock_slack_ns [get_name $clock] [clock_worst_slack $clock max] [clock_worst_slack $clock min]"
}
foreach cell [get_cells u_phase.*] {
  puts "phase_cell [get_full_name $cell] [get_property $cell ref_name]"
}
