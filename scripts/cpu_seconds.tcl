#!/usr/bin/env tclsh
# CPU of the calling ngspice run

namespace eval cpu_seconds {}

# Read one process's stat line as a dict of its parent, name and CPU ticks
proc cpu_seconds::stat {proc_root pid} {
    set path [file join $proc_root $pid stat]
    if {[catch {open $path r} channel]} {
        error "no stat for process $pid under $proc_root"
    }
    set line [string trim [read $channel]]
    close $channel

    # The name sits in parentheses and may itself hold spaces or parentheses
    set open [string first "(" $line]
    set close [string last ")" $line]
    if {$open < 0 || $close < $open} {
        error "garbled stat for process $pid: $line"
    }
    set name [string range $line [expr {$open + 1}] [expr {$close - 1}]]
    set fields [regexp -all -inline {\S+} [string range $line [expr {$close + 1}] end]]
    if {[llength $fields] < 15} {
        error "short stat for process $pid: $line"
    }
    set parent [lindex $fields 1]
    lassign [lrange $fields 11 14] utime stime cutime cstime
    foreach value [list $parent $utime $stime $cutime $cstime] {
        if {![string is digit -strict $value]} {
            error "garbled stat for process $pid: $line"
        }
    }
    return [dict create parent $parent name $name ticks [expr {$utime + $stime}] \
        child_ticks [expr {$cutime + $cstime}]]
}

# CPU of the children this process has waited for
proc cpu_seconds::children {{proc_root /proc} {pid ""}} {
    if {$pid eq ""} {
        set pid [pid]
    }
    set process [stat $proc_root $pid]
    return [expr {[dict get $process child_ticks] / double([exec getconf CLK_TCK])}]
}

# CPU of this process and of every child it has waited for, for a command bench
proc cpu_seconds::with_children {{proc_root /proc} {pid ""}} {
    if {$pid eq ""} {
        set pid [pid]
    }
    set process [stat $proc_root $pid]
    set ticks [expr {[dict get $process ticks] + [dict get $process child_ticks]}]
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}

# Print a command bench's cpu_s line
proc cpu_seconds::report {} {
    puts [format "cpu_s = %.1f" [with_children]]
}

# Walk up from a process to the nearest ancestor with the given name
proc cpu_seconds::ancestor_seconds {proc_root pid name ticks_per_second} {
    set seen {}
    while {$pid > 1 && $pid ni $seen} {
        lappend seen $pid
        set process [stat $proc_root $pid]
        if {[dict get $process name] eq $name} {
            return [expr {[dict get $process ticks] / double($ticks_per_second)}]
        }
        set pid [dict get $process parent]
    }
    error "no $name process above this one"
}

proc cpu_seconds::main {arguments} {
    set proc_root /proc
    set pid [pid]
    set name ngspice
    set ticks_per_second [exec getconf CLK_TCK]
    foreach {option value} $arguments {
        switch -- $option {
            --proc { set proc_root $value }
            --pid { set pid $value }
            --name { set name $value }
            --ticks { set ticks_per_second $value }
            default { error "unknown option $option" }
        }
    }
    # Start on a line of its own, since ngspice may still hold part of a line in its buffer
    puts [format "\ncpu_s = %.1f" [ancestor_seconds $proc_root $pid $name $ticks_per_second]]
}

if {[info exists argv0] && [file tail $argv0] eq "cpu_seconds.tcl"} {
    if {[catch {cpu_seconds::main $argv} message]} {
        puts stderr "cpu_seconds: $message"
        exit 1
    }
}
