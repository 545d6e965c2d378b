# Worst slack of each corner, appended to the flow's final report step
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
set report_file [open $corner_report w]
foreach corner $::env(CORNERS) {
    puts $report_file [format "worst_slack %s setup %.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts $report_file [format "worst_slack %s hold %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $report_file

# Worst paths
foreach corner $::env(CORNERS) {
    foreach path_delay {max min} {
        report_checks -corner $corner -path_delay $path_delay -format full_clock_expanded >> $corner_report
    }
}
