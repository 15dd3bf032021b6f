#!/usr/bin/env tclsh
# Characterisation runs at named corners

set root [file dirname [file dirname [file normalize [info script]]]]

proc usage {} {
    puts stderr "usage: run_char.tcl DECK CORNER ?CORNER ...?"
    exit 2
}

if {[llength $argv] < 2} {
    usage
}
set deck [file normalize [lindex $argv 0]]
set name [file rootname [file tail $deck]]
if {![file readable $deck]} {
    puts stderr "run_char: no deck $deck"
    exit 1
}

# Copy a deck into the run folder as an include file. A sign-off deck's title line is
# dropped, and its own includes of the top levels are pointed at the project, with
# $ROOT resolved as the sign-off command does.
proc body_copy {deck folder} {
    global root
    set channel [open $deck r]
    set lines [split [read $channel] \n]
    close $channel
    set first [string trim [lindex $lines 0]]
    if {$first ne "" && ![string match {[*.]*} $first]} {
        set lines [lrange $lines 1 end]
    }
    set body {}
    foreach line $lines {
        if {[regexp {^\.include\s+netlist/(\S+)} $line -> top]} {
            if {$top eq "coulisse_core.spice"} {
                continue
            }
            set source [open [file join $root netlist $top] r]
            set text [string map [list {$ROOT} $root] [read $source]]
            close $source
            set target [file join $folder $top]
            set sink [open $target w]
            puts -nonewline $sink $text
            close $sink
            set line ".include $target"
        } elseif {[string match {.end} [string trim $line]]} {
            continue
        }
        lappend body $line
    }
    set copy [file join $folder deck.sp]
    set channel [open $copy w]
    puts $channel [join $body \n]
    close $channel
    return $copy
}

set failures 0
foreach corner [lrange $argv 1 end] {
    set header [file join $root benches char corners $corner.spice]
    if {![file readable $header]} {
        puts stderr "run_char: no corner $corner"
        exit 1
    }

    # Write the wrapper deck in the run's own folder
    set folder [file join $root build char $name $corner]
    file mkdir $folder
    set wrapper [file join $folder run.sp]
    set channel [open $wrapper w]
    puts $channel "Coulisse $name at $corner"
    puts $channel ".include $header"
    foreach cell [lsort [glob -directory [file join $root build xschem] *.spice]] {
        puts $channel ".include $cell"
    }
    puts $channel ".include [file join $root netlist coulisse_core.spice]"
    puts $channel ".include [body_copy $deck $folder]"
    puts $channel ".end"
    close $channel

    # Run ngspice there and keep its log
    puts stderr "run_char: $name at $corner"
    set status [catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"}]
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel

    # Report the figures, and count a failed run or an ngspice error as a failure
    set figures [regexp -all -inline -line {^\w+ = \S+.*$} $log]
    set error_lines [regexp -all -inline -line {^.*(Error|error:|failed|Timestep too small).*$} $log]
    foreach line $figures {
        puts "$corner $line"
    }
    if {$status || [llength $error_lines] || [llength $figures] == 0} {
        puts "$corner FAILED: exit $status, [llength $figures] figures, [llength $error_lines] error lines"
        foreach line [lrange $error_lines 0 4] {
            puts "$corner   $line"
        }
        incr failures
    }
}
exit [expr {$failures > 0}]
