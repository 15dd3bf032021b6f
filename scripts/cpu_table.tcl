#!/usr/bin/env tclsh
# CPU of each bench of a sign-off run

namespace eval cpu_table {}

# Tell the sign-off command's own report of a fault run from a bench's log
proc cpu_table::is_report {path} {
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    return [string match "signoff *" $first]
}

# Find every bench's log below a folder: run.log of a deck, command.log of a command
# A command bench's log counts the runs it starts, so the walk stops at the first log,
# unless that is the report of a fault run, whose benches lie below it.
proc cpu_table::logs {folder} {
    set found [glob -nocomplain -directory $folder -types f run.log command.log]
    if {[llength $found] > 0 && ![is_report [lindex $found 0]]} {
        return [lrange $found 0 0]
    }
    set found {}
    foreach sub [glob -nocomplain -directory $folder -types d *] {
        lappend found {*}[logs $sub]
    }
    return $found
}

# Read the CPU seconds a run printed, summed over its cpu_s lines
proc cpu_table::run_seconds {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [regexp -all -inline -line {^cpu_s\s*=.*$} $text]
    if {[llength $lines] == 0} {
        error "no cpu_s line"
    }
    set seconds 0.0
    foreach line $lines {
        if {![regexp {^cpu_s\s*=\s*([0-9]+(?:\.[0-9]*)?)\s*$} $line -> value]} {
            error "garbled line: $line"
        }
        set seconds [expr {$seconds + $value}]
    }
    return $seconds
}

# Group runs by their folder above the corner, so spec/sine/tt and spec/sine/slow_cold add up
proc cpu_table::table {root} {
    if {![file isdirectory $root]} {
        error "no run folder $root"
    }
    set totals [dict create]
    set counts [dict create]
    set problems {}
    foreach path [lsort [logs $root]] {
        set relative [file split [string range [file dirname $path] [string length $root]+1 end]]
        set bench [join [lrange $relative 0 end-1] /]
        if {$bench eq ""} {
            set bench [join $relative /]
        }
        if {[catch {run_seconds $path} seconds]} {
            lappend problems "[file join {*}$relative]: $seconds"
            continue
        }
        dict incr counts $bench
        if {![dict exists $totals $bench]} {
            dict set totals $bench 0.0
        }
        dict set totals $bench [expr {[dict get $totals $bench] + $seconds}]
    }
    if {[dict size $totals] == 0 && [llength $problems] == 0} {
        error "no run.log under $root"
    }
    return [list $totals $counts $problems]
}

proc cpu_table::main {roots} {
    if {[llength $roots] == 0} {
        error "usage: cpu_table.tcl RUN_FOLDER ..."
    }
    set all 0.0
    set failed 0
    puts [format "%-44s %5s %10s" bench runs cpu_min]
    foreach root $roots {
        lassign [table $root] totals counts problems
        set name [file tail $root]
        dict for {bench seconds} $totals {
            puts [format "%-44s %5d %10.1f" $name/$bench [dict get $counts $bench] [expr {$seconds / 60.0}]]
            set all [expr {$all + $seconds}]
        }
        foreach problem $problems {
            puts "$name/$problem"
            set failed 1
        }
    }
    puts [format "%-44s %5s %10.1f" "all benches" "" [expr {$all / 60.0}]]
    puts [format "cpu_min = %.1f" [expr {$all / 60.0}]]
    return $failed
}

if {[info exists argv0] && [file tail $argv0] eq "cpu_table.tcl"} {
    if {[catch {cpu_table::main $argv} failed]} {
        puts stderr "cpu_table: $failed"
        exit 1
    }
    exit $failed
}
