#!/usr/bin/env tclsh
# Characterisation runs at named corners

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts deck.tcl]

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
    puts $channel ".include [deck::body $deck $folder deck.sp coulisse_core.spice]"
    puts $channel ".end"
    close $channel

    # Give ngspice the kit's compatibility mode, as the sign-off command does
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    puts $channel "set num_threads=1"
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
