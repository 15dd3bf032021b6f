#!/usr/bin/env tclsh
# Typical-corner sine with progress

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set conversions 68
set folder build/signoff/coulisse.sim.sine/spec/sine/tt_vdd_1.8
set log [file join $folder run.log]

# Count the conversions the output stage has registered so far
proc registered {log} {
    if {[catch {open $log r} channel]} {
        return 0
    }
    set count [regexp -all -line {^conversion \d+ registered} [read $channel]]
    close $channel
    return $count
}

# Start the sine at tt and 1.8 V alone, without the crossing rows' supplies
puts "sim: whole converter at tt, 1.8 V, 27 C: $conversions conversions of a 24.2 MHz sine at 50 MS/s"
puts "sim: about 6 minutes of one core; progress every 30 s"
flush stdout
file delete -force [file join $root build signoff coulisse.sim.sine]
set channel [open |[list signoff sim signoff/coulisse.toml sine --corner tt --at vdd=1.8 2>@1] r]
fconfigure $channel -blocking 0
set output ""
set start [clock seconds]

proc collect {channel} {
    append ::output [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set ::status [catch {close $channel}]
    }
}

proc progress {log} {
    set elapsed [expr {[clock seconds] - $::start}]
    puts "sim: $elapsed s, [registered $log] of $::conversions conversions registered"
    flush stdout
    set ::timer [after 30000 [list progress $log]]
}

fileevent $channel readable [list collect $channel]
set timer [after 30000 [list progress $log]]
vwait status
after cancel $timer

# Show the verdict, then the codes
puts -nonewline $output
if {![file isfile [file join $folder codes.log]]} {
    puts "sim: the run wrote no codes, see $log"
    exit 1
}
puts "sim: codes, from [file join $folder codes.log]"
set codes [open [file join $folder codes.log] r]
puts -nonewline [read $codes]
close $codes
exit $status
