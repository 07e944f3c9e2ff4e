# SLACK AT EACH CORNER
# The stock final report gives only the worst slack over all corners, so each corner's setup and hold
# slack of the routed design is written here, in the same session, with the flow's SPEF and derates.
set figures [open [file join $::env(REPORTS_DIR) 6_corners.rpt] w]
set paths [file join $::env(REPORTS_DIR) 6_corners_paths.rpt]
file delete $paths

foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    puts $figures "corner $corner"
    foreach side {max min} {
        set slack [sta::worst_slack_scene $scene $side]
        # No constrained path leaves the slack infinite. A word in place of a number makes the reader fail.
        if {abs($slack) > 1.0} {
            puts $figures "worst slack $side unconstrained"
        } else {
            puts $figures [format "worst slack %s %.4f" $side [sta::time_sta_ui $slack]]
        }
        report_checks -scenes $corner -path_delay $side -format full_clock_expanded \
            -fields {slew cap input net fanout} -digits 4 >> $paths
    }
}
close $figures
