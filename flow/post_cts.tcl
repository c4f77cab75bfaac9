# Timing repair after the clock tree, against the port budgets with the tree in place
source [file join [file dirname [info script]] repair_limits.tcl]

set ::clock_tree_built 1
read_sdc $::env(PRAKAL_SDC)

# Reading the SDC again makes its clocks ideal.
set_propagated_clock [all_clocks]

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
