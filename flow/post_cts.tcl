# The SDC places the port budgets at the tree's mean arrival once it sees a built tree.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

repair_timing_helper

if { [catch { detailed_placement } message] } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
