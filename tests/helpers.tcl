# Shared test helpers

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
file mkdir [file join $root build tests]
configure -verbose {body pass error} -tmpdir [file join $root build tests] {*}$argv
cd $root

# Run a script, returning its exit status and everything it printed
proc run_script {script args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts $script] {*}$args 2>@1} output options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    return [list $status $output]
}

# Pick the value of name = value from script output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "absent"
    }
    return $value
}

# Summarize a failing run: status, whether any figure leaked, and the message
proc failure {result} {
    lassign $result status output
    set leaked [regexp -line {^\w+ = } $output]
    return [list [expr {$status != 0}] $leaked [regexp -line {error: } $output]]
}

# Read the MSB-first bits and inputs of a case, independently of the scripts
proc case_rows {name} {
    set rows {}
    set channel [open [file join $::cases $name] r]
    foreach line [split [read $channel] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line " "]
        set code 0
        foreach bit [lrange $fields 2 7] {
            set code [expr {2 * $code + $bit}]
        }
        lappend rows [list [lindex $fields 1] $code]
    }
    close $channel
    return $rows
}
