# Timing repair bounded by counts
#
# The stock scripts call repair_timing_helper with no pass limit (MAX_REPAIR_TIMING_ITER is not read by
# this ORFS), so we wrap the helper and give setup and hold repair their own pass counts. Setup repair
# works on TNS_END_PERCENT of its failing endpoints. repair_timing's -max_iterations is left alone,
# because the resizer aborts on a journal assertion when it stops there.

if {[info commands repair_timing_unbounded] eq ""} {
  rename repair_timing_helper repair_timing_unbounded

  proc repair_timing_helper {args} {
    if {"-hold" ni $args} {
      repair_timing_unbounded {*}$args -setup -max_passes $::env(PRAKAL_SETUP_PASSES)
    }
    if {"-setup" ni $args} {
      repair_timing_unbounded {*}$args -hold -max_passes $::env(PRAKAL_HOLD_PASSES)
    }
  }
}
