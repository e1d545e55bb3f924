# ============================================================================
# post_cts.tcl: timing repair against the built clock tree
# ============================================================================

set ::clock_tree_built 1
read_sdc $::env(WIGMAT_SDC)

repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after repair failed: $message"
}
check_placement -verbose
