# Flow report tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root flow run_flow.tcl]
set made {}

proc case_text {name} {
    return [read_report [file join $::cases $name]]
}

proc slack_figures {name} {
    set slacks [corner_slacks [case_text $name] {slow fast}]
    return [list [worst_slack $slacks setup] [worst_slack $slacks hold]]
}

proc route_figure {log drc} {
    return [route_violations [case_text $log] [case_text $drc]]
}

# Lay out a run folder as the flow leaves it
proc fake_run {name slack log drc} {
    set run [file join [configure -tmpdir] $name]
    lappend ::made $run
    file delete -force $run
    set reports [file join $run reports sky130hd output_stage base]
    set logs [file join $run logs sky130hd output_stage base]
    file mkdir $reports $logs
    foreach {case target} [list $slack $reports/6_corner_slack.rpt $log $logs/5_2_route.log $drc $reports/5_route_drc.rpt] {
        if {$case ne ""} {
            file copy [file join $::cases $case] $target
        }
    }
    return $run
}

# Run the script against a stand-in for the stock flow's Makefile
proc run_fake_flow {name recipe} {
    set home [file join [configure -tmpdir] $name]
    lappend ::made $home
    file delete -force $home
    file mkdir $home
    set channel [open [file join $home Makefile] w]
    puts $channel "all:\n\t$recipe"
    close $channel

    set saved {}
    foreach {variable value} [list FLOW_HOME $home SIGNOFF_DIR [file join $home run] FLOW_CASES $::cases] {
        if {[info exists ::env($variable)]} {
            dict set saved $variable $::env($variable)
        }
        set ::env($variable) $value
    }
    set status [catch {exec [info nameofexecutable] [file join $::root flow run_flow.tcl] 2>@1} output]
    foreach variable {FLOW_HOME SIGNOFF_DIR FLOW_CASES} {
        unset ::env($variable)
        if {[dict exists $saved $variable]} {
            set ::env($variable) [dict get $saved $variable]
        }
    }
    return [list $status $output]
}

# Known slacks
test slack-1 {setup is worst at slow and hold at fast} {
    slack_figures flow_slack_known.rpt
} {3.0624 0.2881}

test slack-2 {worst corner listed first, both slacks negative} {
    slack_figures flow_slack_worst_first.rpt
} {-0.4100 -0.0250}

test slack-3 {worst corner listed last, both slacks negative} {
    slack_figures flow_slack_worst_last.rpt
} {-0.4100 -0.0250}

# Garbled or incomplete slack reports must fail
foreach {name case message} {
    slack-bad-1 flow_slack_garbled.rpt {unparsed slack line*}
    slack-bad-2 flow_slack_unconstrained.rpt {unparsed slack line*}
    slack-bad-3 flow_slack_one_corner.rpt {no setup slack for corner fast}
    slack-bad-4 flow_slack_twice.rpt {setup slack of corner slow given twice}
    slack-bad-5 flow_slack_extra_corner.rpt {unexpected corner typical*}
    slack-bad-6 flow_slack_empty.rpt {no setup slack for corner slow}
    slack-bad-7 flow_slack_absent.rpt {missing report*}
} {
    test $name "$case fails" -body {
        slack_figures $case
    } -returnCodes error -match glob -result $message
}

# Route violations
test route-1 {clean route and antenna check} {
    route_figure flow_route_clean.log flow_drc_empty.rpt
} 0

test route-2 {last DRC count and last antenna count add up} {
    route_figure flow_route_dirty.log flow_drc_three.rpt
} 5

# Route reports that disagree or lack a count must fail
foreach {name log drc message} {
    route-bad-1 flow_route_dirty.log flow_drc_two.rpt {*counts 3 violations but the DRC report lists 2}
    route-bad-2 flow_route_clean.log flow_drc_three.rpt {*counts 0 violations but the DRC report lists 3}
    route-bad-3 flow_route_no_count.log flow_drc_empty.rpt {the route log has no violation count}
    route-bad-4 flow_route_no_antenna.log flow_drc_empty.rpt {the route log has no antenna check}
    route-bad-5 flow_route_clean.log flow_drc_absent.rpt {missing report*}
} {
    test $name "$log with $drc fails" -body {
        route_figure $log $drc
    } -returnCodes error -match glob -result $message
}

# Figures of a whole run folder
test run-1 {figures read from where the flow leaves its reports} {
    read_figures [fake_run run_clean flow_slack_known.rpt flow_route_clean.log flow_drc_empty.rpt]
} {3.0624 0.2881 0}

test run-2 {a run without its DRC report fails} -body {
    read_figures [fake_run run_no_drc flow_slack_known.rpt flow_route_clean.log ""]
} -returnCodes error -match glob -result {missing report*5_route_drc.rpt}

# Whole script against a stand-in flow
test script-1 {a flow that writes known reports gives exactly their figures} {
    set reports {$(WORK_HOME)/reports/sky130hd/output_stage/base}
    set logs {$(WORK_HOME)/logs/sky130hd/output_stage/base}
    lassign [run_fake_flow script_known [join [list \
        "mkdir -p $reports $logs" \
        "cp \$(FLOW_CASES)/flow_slack_known.rpt $reports/6_corner_slack.rpt" \
        "cp \$(FLOW_CASES)/flow_route_dirty.log $logs/5_2_route.log" \
        "cp \$(FLOW_CASES)/flow_drc_three.rpt $reports/5_route_drc.rpt"] " && "]] status output
    list $status [figure $output setup_slack_ns] [figure $output hold_slack_ns] [figure $output violations]
} {0 3.0624 0.2881 5}

test script-2 {a failing flow fails with no figure} {
    failure [run_fake_flow script_failed {@echo "Running floorplan.tcl, stage 2_1_floorplan"; exit 2}]
} {1 0 1}

test script-3 {a flow that writes no report fails with no figure} {
    failure [run_fake_flow script_silent {@true}]
} {1 0 1}

foreach folder $made {
    file delete -force $folder
}
cleanupTests
