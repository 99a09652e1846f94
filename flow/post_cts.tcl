# port budgets move to the built tree before timing is repaired
set ::clock_tree_built 1
source $::env(SINDUO_SDC)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
