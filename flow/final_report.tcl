# Figures for the flow bench, after the final extraction

proc worst_path_slack {corner delay targets} {
  set paths [find_timing_paths -path_delay $delay -corner $corner -to $targets -sort_by_slack]
  if {[llength $paths] == 0} {
    return 1e30
  }
  return [get_property [lindex $paths 0] slack]
}

# Arrival at the bus pins after the ck2 edge that launched it
# The worst path to each pin is its latest arrival for max and its earliest for min. A falling-edge
# launch is measured from the falling edge, half a period after the rising one.
proc bus_arrivals {corner delay} {
  set clock [get_clocks ck2]
  set arrivals {}
  foreach edge {rise fall} offset [list 0 [expr {[get_property $clock period] / 2}]] {
    set paths [find_timing_paths -path_delay $delay -corner $corner -${edge}_from $clock \
                 -to [get_ports {pi_q pi_w}] -group_path_count 1000 -endpoint_path_count 1]
    foreach path $paths {
      set arrival [get_property [lindex [get_property $path points] end] arrival]
      lappend arrivals [expr {$arrival - $offset}]
    }
  }
  if {[llength $arrivals] == 0} {
    return {1e30 1e30}
  }
  set arrivals [lsort -real $arrivals]
  return [list [lindex $arrivals 0] [lindex $arrivals end]]
}

set report $::env(REPORTS_DIR)/6_prakal_timing.rpt
set channel [open $report w]
puts $channel "time_unit_s [sta::unit_scale time]"
foreach corner {slow fast} {
  puts $channel "setup_slack $corner [sta::worst_slack -corner $corner -max]"
  puts $channel "hold_slack $corner [sta::worst_slack -corner $corner -min]"
  puts $channel "map_est_setup_slack $corner [worst_path_slack $corner max [get_cells estimator.*]]"
  puts $channel "bus_setup_slack $corner [worst_path_slack $corner max [get_ports {pi_q pi_w}]]"
  puts $channel "bus_hold_slack $corner [worst_path_slack $corner min [get_ports {pi_q pi_w}]]"
  puts $channel "bus_arrival_earliest $corner [lindex [bus_arrivals $corner min] 0]"
  puts $channel "bus_arrival_latest $corner [lindex [bus_arrivals $corner max] 1]"
}
close $channel

# The derates as the timer holds them, for the bench to read back
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_prakal_applied.sdc

# Worst paths of map_est and of the interpolator bus
set paths $::env(REPORTS_DIR)/6_prakal_paths.rpt
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -to [get_cells estimator.*] -format full_clock_expanded >> $paths
  report_checks -path_delay min_max -corner $corner -to [get_ports {pi_q pi_w}] -format full_clock_expanded >> $paths
}
