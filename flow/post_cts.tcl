# port budgets move to the built tree before timing is repaired
set ::clock_tree_built 1
source $::env(SINDUO_SDC)

# repair at three corners took 94 CPU seconds on two threads and 60 on one, with the same result
set_thread_count 1
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
