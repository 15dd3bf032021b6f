#!/usr/bin/env tclsh
# Output stage flow

# Read a report that the flow must have written
proc read_report {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read the setup and hold slack of every corner from the corner slack report
proc corner_slacks {text corners} {
    set slacks {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\w+) (setup|hold) (-?[0-9]+\.[0-9]+)$} $line -> corner check value]} {
            error "unparsed slack line '$line'"
        }
        if {$corner ni $corners} {
            error "unexpected corner $corner in the slack report"
        }
        if {[dict exists $slacks $corner $check]} {
            error "$check slack of corner $corner given twice"
        }
        dict set slacks $corner $check $value
    }
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check]} {
                error "no $check slack for corner $corner"
            }
        }
    }
    return $slacks
}

# Pick the worst slack of one check over the corners
proc worst_slack {slacks check} {
    set worst ""
    dict for {corner checks} $slacks {
        set value [dict get $checks $check]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "no corner to take the worst $check slack from"
    }
    return $worst
}

# Count the violations of the final detailed route and its antenna check
# The log's last count must match the entries of the DRC report, which is empty when clean.
proc route_violations {log_text drc_text} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $log_text]
    if {![llength $counts]} {
        error "the route log has no violation count"
    }
    set drc [lindex $counts end]
    set listed [regexp -all -line {^violation type: } $drc_text]
    if {$listed != $drc} {
        error "the route log counts $drc violations but the DRC report lists $listed"
    }

    set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $log_text]
    if {![llength $nets]} {
        error "the route log has no antenna check"
    }
    return [expr {$drc + [lindex $nets end]}]
}

# Run the stock flow in the run folder, echoing each stage
proc run_flow {root run} {
    foreach folder {logs objects reports results} {
        file delete -force [file join $run $folder]
    }
    file mkdir $run
    set log_file [file join $run flow.log]
    set log [open $log_file w]

    # Keep TMPDIR short, because Yosys's ABC can hang on a long one where TERM is unset
    set ::env(TMPDIR) /tmp

    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$run FLOW_VARIANT=base NUM_CORES=2]
    puts "flow: running the stock flow in $run"
    flush stdout
    cd $run
    set channel [open |[concat $command [list 2>@1]] r]
    while {[gets $channel line] >= 0} {
        puts $log $line
        if {[regexp {synth\.sh \S+/(\w+)\.tcl} $line -> step]} {
            puts "flow: $step"
        } elseif {[regexp {^Running (\w+)\.tcl, stage (\w+)} $line -> step stage]} {
            puts "flow: $stage"
        }
        flush stdout
    }
    close $log
    if {[catch {close $channel}]} {
        error "the flow failed, see $log_file"
    }
}

# Read the three figures from the reports of a finished run
proc read_figures {run} {
    set reports [file join $run reports sky130hd output_stage base]
    set logs [file join $run logs sky130hd output_stage base]
    set slacks [corner_slacks [read_report [file join $reports 6_corner_slack.rpt]] {slow fast}]
    set violations [route_violations [read_report [file join $logs 5_2_route.log]] \
        [read_report [file join $reports 5_route_drc.rpt]]]
    return [list [worst_slack $slacks setup] [worst_slack $slacks hold] $violations]
}

# Run the flow and print its figures
proc main {root} {
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set run [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set run [file join $root build flow]
    }

    run_flow $root $run
    lassign [read_figures $run] setup hold violations

    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "violations = $violations"
    source [file join $root scripts cpu_seconds.tcl]
    cpu_seconds::report
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main [file dirname [file dirname [file normalize [info script]]]]} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
