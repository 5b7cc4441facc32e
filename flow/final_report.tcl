# Worst slack at each corner

# The stock reports give the worst slack over both corners together, so list each corner's
# path groups apart, on the extracted parasitics of the final report
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
set handle [open $corner_report w]
close $handle

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set handle [open $corner_report a]
        puts $handle "corner $corner $check"
        close $handle
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corner_report
    }
}
