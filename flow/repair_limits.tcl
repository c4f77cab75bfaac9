# Timing repair bounded by counts
#
# The stock scripts call repair_timing_helper with no pass or iteration limit (MAX_REPAIR_TIMING_ITER is
# not read by this ORFS). We wrap the helper so that setup and hold repair each stop after their own
# counts. Setup repair works on TNS_END_PERCENT of its failing endpoints, each for at most
# PRAKAL_REPAIR_PASSES passes.

if {[info commands repair_timing_unbounded] eq ""} {
  rename repair_timing_helper repair_timing_unbounded

  proc repair_timing_helper {args} {
    if {"-hold" ni $args} {
      repair_timing_unbounded {*}$args -setup -max_passes $::env(PRAKAL_REPAIR_PASSES) \
        -max_iterations $::env(PRAKAL_SETUP_ITERATIONS)
    }
    if {"-setup" ni $args} {
      repair_timing_unbounded {*}$args -hold -max_passes $::env(PRAKAL_REPAIR_PASSES) \
        -max_iterations $::env(PRAKAL_HOLD_ITERATIONS)
    }
  }
}
