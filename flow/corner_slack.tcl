# Worst slack at each corner of the final layout

# Write one line for each corner and check
# A corner with no constrained path is written as such, so it never reads as a slack.
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report_file w]
foreach name [sta::scenes] {
    set scene [sta::find_scene $name]
    foreach {side check} {max setup min hold} {
        set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
        if {abs($slack) > 1e6} {
            puts $channel "$name $check unconstrained"
        } else {
            puts $channel [format "%s %s %.4f" $name $check $slack]
        }
    }
}
close $channel
puts "Wrote $report_file"

# Keep the worst paths of each corner beside it
set paths_file $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete $paths_file
foreach name [sta::scenes] {
    report_checks -path_delay min_max -scenes $name -format full_clock_expanded \
        -fields {slew cap input net fanout} >> $paths_file
}
