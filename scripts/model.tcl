#!/usr/bin/env tclsh
# Coulisse real-number model runner

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {rtl/output_stage.sv model/coulisse_model.sv model/model_tb.sv}
    variable sine_points 4096
    variable sine_bin 2039
    variable ramp_points 4096
}

proc model::progress {message} {
    puts stderr "model: $message"
    flush stderr
}

# Compile the model and its testbench into folder, returning the image
proc model::compile {folder} {
    variable root
    variable sources

    file mkdir $folder
    set image [file join $folder model_tb.vvp]
    file delete $image
    progress "compiling model into $folder"
    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -Wall -s model_tb -o $image {*}$paths 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {![file isfile $image]} {
        error "iverilog wrote no image at $image"
    }
    return $image
}

# Run one mode, returning the number of conversions the testbench reports
proc model::run {image params mode output args} {
    if {![file isfile $image]} {
        error "no compiled model at $image"
    }
    file delete $output
    progress "running $mode"
    set failed [catch {exec vvp -n $image +params=$params +mode=$mode +out=$output {*}$args 2>@1} \
        transcript]

    # Refuse a run that stopped, complained or never reached its last line
    # vvp can print a runtime error and still exit with status 0.
    set complaints [regexp -all -inline -line {^(?:FATAL|ERROR|VVP ERROR|\S* ?error:).*$} $transcript]
    if {$failed || [llength $complaints]} {
        if {![llength $complaints]} {
            set complaints [list [string trim $transcript]]
        }
        error "model run in $mode mode failed: [join $complaints {; }]"
    }
    if {![regexp -line "^model_tb: $mode, (\\d+) conversions written to " $transcript -> count]} {
        error "model run in $mode mode did not finish: [string trim $transcript]"
    }
    return $count
}

# Read index input_lsb code rows, checking that there are exactly count of them
proc model::read_codes {path count} {
    if {![file isfile $path]} {
        error "no model output at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path:$line_number: expected index input_lsb code: $line"
        }
        lassign $fields index input code
        if {![string is integer -strict $index] || $index != [llength $rows]} {
            error "$path:$line_number: index $index out of sequence"
        }
        if {![string is double -strict $input] || $input != $input} {
            error "$path:$line_number: input_lsb is not a number: $input"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            error "$path:$line_number: code is not 0 to 63: $code"
        }
        lappend rows [list $index $input [expr {int($code)}]]
    }

    if {![llength $rows]} {
        error "$path: no conversions"
    }
    if {[llength $rows] != $count} {
        error "$path: [llength $rows] conversions, expected $count"
    }
    return $rows
}

# SNDR of the coherent sine near Nyquist
proc model::sndr {image params folder {seed 1}} {
    variable sine_points
    variable sine_bin

    set output [file join $folder sine.txt]
    set count [run $image $params sine $output +points=$sine_points +bin=$sine_bin +seed=$seed]
    if {$count != $sine_points} {
        error "the sine run reports $count conversions, expected $sine_points"
    }
    set samples [lmap row [read_codes $output $sine_points] {lindex $row 2}]
    progress "taking the spectrum of $sine_points codes"
    lassign [spectrum::sndr $samples $sine_bin] bin sndr_db
    return $sndr_db
}

# Code widths from the ramp histogram, codes 1 to 62
proc model::dnl_values {image params folder {seed 1}} {
    variable ramp_points

    set output [file join $folder ramp.txt]
    set count [run $image $params ramp $output +points=$ramp_points +seed=$seed]
    if {$count != $ramp_points} {
        error "the ramp run reports $count conversions, expected $ramp_points"
    }
    set hits [lrepeat 64 0]
    foreach row [read_codes $output $ramp_points] {
        set code [lindex $row 2]
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }

    set inner [lrange $hits 1 62]
    set mean [expr {double([::tcl::mathop::+ {*}$inner]) / [llength $inner]}]
    if {$mean == 0.0} {
        error "the ramp hit none of codes 1 to 62"
    }
    return [lmap count $inner {expr {$count / $mean - 1.0}}]
}

proc model::dnl {image params folder {seed 1}} {
    set worst 0.0
    foreach value [dnl_values $image $params $folder $seed] {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# Codes for the inputs of a steps file, one per line
proc model::steps {image params steps_file folder {seed 1}} {
    if {![file isfile $steps_file]} {
        error "no steps file at $steps_file"
    }
    set output [file join $folder steps.txt]
    set count [run $image $params steps $output +steps=$steps_file +seed=$seed]
    return [lmap row [read_codes $output $count] {lindex $row 2}]
}

proc model::main {arguments} {
    variable root

    set folder [file join $root build model]
    set seed 1
    set steps_file ""
    set paths {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set argument [lindex $arguments $i]
        switch -- $argument {
            --folder {
                set folder [lindex $arguments [incr i]]
                if {$folder eq ""} {
                    error "--folder needs a folder"
                }
            }
            --seed {
                set seed [lindex $arguments [incr i]]
                if {![string is integer -strict $seed]} {
                    error "--seed needs an integer"
                }
            }
            --steps {
                set steps_file [lindex $arguments [incr i]]
                if {$steps_file eq ""} {
                    error "--steps needs a file"
                }
            }
            default {
                lappend paths $argument
            }
        }
    }
    if {[llength $paths] != 1} {
        error "usage: model.tcl PARAMS \[--folder DIR\] \[--seed N\] \[--steps FILE\]"
    }
    set params [file normalize [lindex $paths 0]]

    # Compute every figure before printing, so a failure leaves none behind
    set image [compile $folder]
    set sndr_db [sndr $image $params $folder $seed]
    set dnl_lsb [dnl $image $params $folder $seed]
    if {$steps_file ne ""} {
        set codes [steps $image $params [file normalize $steps_file] $folder $seed]
    }

    puts [format "sndr_db = %.3f" $sndr_db]
    puts [format "dnl_lsb = %.3f" $dnl_lsb]
    if {$steps_file ne ""} {
        puts "steps = [llength $codes]"
        puts "step_codes = [join $codes ,]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $::argv} message]} {
        puts stderr "model: error: $message"
        exit 1
    }
}
