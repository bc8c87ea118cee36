# ----------------------------------------------------------------------------
# post_cts.tcl   timing repair on the built clock tree
# ----------------------------------------------------------------------------

# the SDC again, now with propagated clocks
set ::clock_tree_built 1
source $::env(TRIM_REGISTER_SDC)
estimate_parasitics -placement

repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
