#!/usr/bin/env tclsh
# Coulisse unit tests

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach test_file [lsort [glob -directory $here *.test]] {
    set name [file tail $test_file]
    puts "==== $name"
    flush stdout

    set channel [open |[list [info nameofexecutable] $test_file 2>@1] r]
    set summary ""
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line summary \
            file_passed file_skipped file_failed
    }
    set crashed [catch {close $channel}]

    # Count a skipped test as failed, and a file that never reached its summary as one failure
    if {$summary eq ""} {
        puts "$name: no summary, counted as one failure"
        incr failed
        continue
    }
    if {$crashed && $file_failed == 0} {
        puts "$name: exited with an error, counted as one failure"
        incr failed
    }
    incr passed $file_passed
    incr failed [expr {$file_skipped + $file_failed}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
