# ----------------------------------------------------------------------------
# final_timing.tcl   routed trim register slack at one corner
# ----------------------------------------------------------------------------

set results $::env(RESULTS_DIR)
set corner  $::env(TIMING_CORNER)

read_db $results/6_final.odb
foreach liberty $::env(TIMING_LIBERTY) {
    read_liberty $liberty
}

set ::clock_tree_built 1
read_sdc $::env(TRIM_REGISTER_SDC)
read_spef $results/6_final.spef

# summary lines for the bench, then the worst paths for the reader
check_setup -verbose
puts [format "slack %s setup %.4f" $corner [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "slack %s hold %.4f"  $corner [sta::time_sta_ui [sta::worst_slack_cmd min]]]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators
