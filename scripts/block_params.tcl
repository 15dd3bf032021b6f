#!/usr/bin/env tclsh
# Block parameters for the converter model

source [file join [file dirname [file normalize [info script]]] deck.tcl]
source [file join [file dirname [file normalize [info script]]] cpu_seconds.tcl]

namespace eval block_params {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Each run: its deck, the top levels it needs, and the figures it must print with the
    # parameter names they are written under. noise_mv is an estimate from .noise of the
    # sampler and residue amplifier in hold plus the sampled kT/C, not a transient noise run.
    variable runs {
        thresholds {
            deck benches/model/thresholds.sp
            figures {
                coarse_threshold_lsb_1 coarse_threshold_lsb_1
                coarse_threshold_lsb_2 coarse_threshold_lsb_2
                coarse_threshold_lsb_3 coarse_threshold_lsb_3
                coarse_threshold_lsb_4 coarse_threshold_lsb_4
                coarse_threshold_lsb_5 coarse_threshold_lsb_5
                coarse_threshold_lsb_6 coarse_threshold_lsb_6
                coarse_threshold_lsb_7 coarse_threshold_lsb_7
                fine_threshold_mv_0 fine_threshold_mv_0
                fine_threshold_mv_1 fine_threshold_mv_1
                fine_threshold_mv_2 fine_threshold_mv_2
                fine_threshold_mv_3 fine_threshold_mv_3
                fine_threshold_mv_4 fine_threshold_mv_4
                fine_threshold_mv_5 fine_threshold_mv_5
                fine_threshold_mv_6 fine_threshold_mv_6
                fine_threshold_mv_7 fine_threshold_mv_7
                fine_threshold_mv_8 fine_threshold_mv_8
                fine_threshold_mv_9 fine_threshold_mv_9
                fine_threshold_mv_10 fine_threshold_mv_10
                fine_threshold_mv_11 fine_threshold_mv_11
                fine_threshold_mv_12 fine_threshold_mv_12
                fine_threshold_mv_13 fine_threshold_mv_13
                fine_threshold_mv_14 fine_threshold_mv_14
            }
            checks {preamp_drift_mv coarse_clock_ns fine_clock_ns}
        }
        residue {
            deck benches/model/residue.sp
            figures {
                dac_level_lsb_0 dac_level_lsb_0
                dac_level_lsb_1 dac_level_lsb_1
                dac_level_lsb_2 dac_level_lsb_2
                dac_level_lsb_3 dac_level_lsb_3
                dac_level_lsb_4 dac_level_lsb_4
                dac_level_lsb_5 dac_level_lsb_5
                dac_level_lsb_6 dac_level_lsb_6
                dac_level_lsb_7 dac_level_lsb_7
                residue_gain_0 residue_gain_0
                residue_gain_1 residue_gain_1
                residue_gain_2 residue_gain_2
                residue_gain_3 residue_gain_3
                residue_gain_4 residue_gain_4
                residue_gain_5 residue_gain_5
                residue_gain_6 residue_gain_6
                residue_gain_7 residue_gain_7
                residue_offset_mv_0 residue_offset_mv_0
                residue_offset_mv_1 residue_offset_mv_1
                residue_offset_mv_2 residue_offset_mv_2
                residue_offset_mv_3 residue_offset_mv_3
                residue_offset_mv_4 residue_offset_mv_4
                residue_offset_mv_5 residue_offset_mv_5
                residue_offset_mv_6 residue_offset_mv_6
                residue_offset_mv_7 residue_offset_mv_7
            }
            checks {}
        }
        noise {
            deck benches/noise.sp
            figures {
                input_noise_mv noise_mv
            }
            checks {}
        }
    }

    # Lines of an ngspice log that void its figures
    variable error_pattern {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|no such vector|Cannot evaluate|failed!|Warning from checkvalid|Unable to open}
}

# Return an environment variable the sign-off command sets, or fail
proc block_params::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; run this from a sign-off command bench or a wrapper that sets it"
    }
    return $env($name)
}

# Write a run's deck: title, corner header, cells, then the body
proc block_params::write_deck {folder name corner header netlist body} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel "Coulisse block parameters: $name at $corner"
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    puts $channel ".include \"$body\""
    puts $channel ".end"
    close $channel
    return $path
}

# Return the CPU seconds used so far by finished child processes, or "" without /proc
proc block_params::child_cpu {} {
    if {[catch {cpu_seconds::children} seconds]} {
        return ""
    }
    return $seconds
}

# Run ngspice on a deck in its folder and return its exit status and CPU seconds
proc block_params::run_ngspice {folder name} {
    set before [child_cpu]
    set here [pwd]
    cd $folder
    set status 0
    if {[catch {exec ngspice -b $name.sp >$name.log 2>$name.err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            cd $here
            error "ngspice could not run $name.sp: $message"
        }
    }
    cd $here
    set after [child_cpu]
    set cpu ""
    if {$before ne "" && $after ne ""} {
        set cpu [expr {$after - $before}]
    }
    return [list $status $cpu]
}

# Read the named figures from a log. Every name must be printed exactly once as a finite
# number, and the log must hold no error line.
proc block_params::read_figures {text names} {
    variable error_pattern
    set errors [regexp -all -inline -line -- "^.*(?:$error_pattern).*\$" $text]
    if {[llength $errors]} {
        error "ngspice reported an error: [string trim [lindex $errors 0]]"
    }
    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline -line -- "^\\s*$name\\s*=(.*)\$" $text]
        if {[llength $found] == 0} {
            error "figure $name was not printed"
        }
        if {[llength $found] > 2} {
            error "figure $name was printed [expr {[llength $found] / 2}] times"
        }
        set value [string trim [lindex $found 1]]
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "figure $name is not a number: \"$value\""
        }
        dict set values $name $value
    }
    return $values
}

# Return the figures a run's log must hold
proc block_params::expected {name} {
    variable runs
    set spec [dict get $runs $name]
    return [concat [dict keys [dict get $spec figures]] [dict get $spec checks]]
}

# Run one deck and return its parameters under their model names
proc block_params::run {name corner header netlist folder} {
    variable root
    variable runs
    set spec [dict get $runs $name]
    set body [deck::body [file join $root [dict get $spec deck]] $folder $name.body.sp]
    write_deck $folder $name $corner $header $netlist $body

    puts "running $name at $corner"
    flush stdout
    lassign [run_ngspice $folder $name] status cpu
    set text ""
    foreach log [list $name.log $name.err] {
        if {[file exists [file join $folder $log]]} {
            append text [deck::slurp [file join $folder $log]] \n
        }
    }
    if {$status != 0} {
        error "ngspice exited with status $status on $name; see [file join $folder $name.log]"
    }
    set figures [dict get $spec figures]
    if {[catch {read_figures $text [expected $name]} values]} {
        error "$name: $values; see [file join $folder $name.log]"
    }

    # Report the run's cost and its checks beside the progress
    set report "$name done"
    if {$cpu ne ""} {
        append report [format ", %.1f s CPU" $cpu]
    }
    foreach check [dict get $spec checks] {
        append report ", $check [dict get $values $check]"
    }
    puts $report
    flush stdout

    set parameters [dict create]
    dict for {figure parameter} $figures {
        dict set parameters $parameter [dict get $values $figure]
    }
    return $parameters
}

# Run every deck at the sign-off corner and write OUTFILE in the run folder
proc block_params::main {arguments} {
    variable runs
    if {[llength $arguments] != 1} {
        error "usage: block_params.tcl OUTFILE"
    }
    set header [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    set folder [file normalize [setting SIGNOFF_DIR]]
    set corner [setting SIGNOFF_CORNER]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    file mkdir $folder

    # Remove an earlier result, so a failed run leaves none behind
    set outfile [file join $folder [lindex $arguments 0]]
    file delete $outfile

    set parameters [dict create]
    set start_cpu [child_cpu]
    foreach name [dict keys $runs] {
        set parameters [dict merge $parameters [run $name $corner $header $netlist $folder]]
    }
    set end_cpu [child_cpu]

    set lines {}
    dict for {name value} $parameters {
        lappend lines "$name = $value"
    }
    set channel [open $outfile w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    puts "wrote $outfile"
    if {$start_cpu ne "" && $end_cpu ne ""} {
        puts [format "cpu_s = %.1f" [expr {$end_cpu - $start_cpu}]]
    }
}

# Run this script as a child of a bench, relaying its progress with a prefix
# Its own cpu_s line is relayed under another name, so the bench's log holds one cpu_s.
proc block_params::run_child {outfile log} {
    variable root
    set failed [catch {
        exec [info nameofexecutable] [file join $root scripts block_params.tcl] $outfile >$log 2>@1
    } message]
    if {[file exists $log]} {
        foreach line [split [string trimright [deck::slurp $log]] \n] {
            regsub {^cpu_s = } $line {block_cpu_s = } line
            puts "block_params: $line"
        }
        flush stdout
    }
    if {$failed} {
        error "block runs failed: $message"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {block_params::main $argv} message]} {
        puts stderr "block_params: $message"
        exit 1
    }
}
