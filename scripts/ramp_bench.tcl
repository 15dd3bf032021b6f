#!/usr/bin/env tclsh
# Ramp bench, transistors against the model

source [file join [file dirname [file normalize [info script]]] deck.tcl]
source [file join [file dirname [file normalize [info script]]] code_reader.tcl]
source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join [file dirname [file normalize [info script]]] block_params.tcl]

namespace eval ramp {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable steps 128
    variable largest_parts 4

    # One warm-up conversion a part: at tt with two, the first conversion after the operating
    # point already gave its step's code. Every run compares its warm-up codes with the same
    # steps on the ramp and prints how many differ.
    variable warmup 1
}

proc ramp::progress {message} {
    puts "ramp_bench: $message"
    flush stdout
}

proc ramp::inputs {steps} {
    set inputs {}
    for {set step 0} {$step < $steps} {incr step} {
        lappend inputs [expr {-32 + ($step + 0.5) / 2.0}]
    }
    return $inputs
}

# Split the ramp over the cores, leaving one for the block runs
# One core runs a single part, and the block runs wait for it.
proc ramp::part_count {cores} {
    variable largest_parts
    if {![string is integer -strict $cores] || $cores < 1} {
        error "the core count is not a positive integer: $cores"
    }
    return [expr {max(1, min($largest_parts, $cores - 1))}]
}

# Return the first step and step count of each part
proc ramp::part_bounds {steps parts} {
    set bounds {}
    for {set part 0} {$part < $parts} {incr part} {
        set first [expr {$part * $steps / $parts}]
        set next [expr {($part + 1) * $steps / $parts}]
        lappend bounds [list $first [expr {$next - $first}]]
    }
    return $bounds
}

# Count the cores this process may run on
# The sign-off command sets OMP_NUM_THREADS to 1 for ngspice, and nproc would report that.
proc ramp::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} cores] || ![string is integer -strict [string trim $cores]]} {
        error "nproc gave no core count: $cores"
    }
    return [string trim $cores]
}

# Read a warm-up log, whose steps may repeat
proc ramp::warmup_rows {path} {
    set columns {}
    set rows {}
    set line_number 0
    foreach line [split [deck::slurp $path] \n] {
        incr line_number
        set line [string trim $line]
        if {[regexp {^#\s*columns:(.*)$} $line -> names]} {
            set columns [codelog::parse_header $path $line_number $names]
        } elseif {$line ne "" && [string index $line 0] ne "#"} {
            if {![llength $columns]} {
                error "$path:$line_number: data before the columns header"
            }
            lappend rows [codelog::parse_row $path $line_number $columns $line]
        }
    }
    return $rows
}

# Count the warm-up codes that differ from their step's code in the ramp itself
proc ramp::warmup_mismatches {warmup_rows rows} {
    foreach row $rows {
        set code([lindex $row 0]) [lindex $row 2]
    }
    set mismatches 0
    foreach row $warmup_rows {
        lassign $row step input value
        if {![info exists code($step)]} {
            error "warm-up step $step is not on the ramp"
        }
        if {$value != $code($step)} {
            incr mismatches
        }
    }
    return $mismatches
}

# Compare transistor and model rows step by step
# Both must hold the same steps, each once.
proc ramp::compare {rows model_rows} {
    set steps [lmap row $rows {lindex $row 0}]
    set model_steps [lmap row $model_rows {lindex $row 0}]
    if {[lsort -integer $steps] ne [lsort -integer -unique $model_steps]
        || [llength $steps] != [llength $model_steps]} {
        error "the transistor and model logs do not hold the same steps"
    }
    lassign [codelog::max_code_difference $rows $model_rows] difference common
    return [dict create \
        missing_codes [codelog::missing_codes $rows] \
        max_code_error_lsb [codelog::max_code_error $rows] \
        model_code_diff_lsb $difference \
        code_mismatches [codelog::code_mismatches $rows $model_rows] \
        model_missing_codes [codelog::missing_codes $model_rows]]
}

proc ramp::write_log {path rows} {
    set lines [list "# coulisse code log" "# columns: step input_lsb code5 code4 code3 code2 code1 code0"]
    foreach row $rows {
        lassign $row step input code
        set line "$step $input"
        foreach bit {5 4 3 2 1 0} {
            append line " [expr {($code >> $bit) & 1}]"
        }
        lappend lines $line
    }
    deck::spill $path [join $lines \n]\n
}

# Write and start one part of the transistor ramp
proc ramp::start_part {work part first count header netlist corner} {
    variable root
    variable warmup
    set folder [file join $work part$part]
    file mkdir $folder
    set body [deck::body [file join $root benches ramp.sp] $folder]
    deck::replace_line $body ".param first_step = 0 steps = 128 warmup = 1" \
        ".param first_step = $first steps = $count warmup = $warmup"
    deck::wrapper $folder "Coulisse ramp, part $part at $corner" [list $header $netlist $body]
    progress "starting part $part, steps $first to [expr {$first + $count - 1}] after $warmup warm-up conversion(s)"
    return [deck::start $folder]
}

# Copy a parameter file with the model's input noise set to zero
# The transistor ramp is a transient without noise, so a noisy model would differ from it by
# chance at the steps near a threshold.
proc ramp::quiet_parameters {path quiet} {
    set text [deck::slurp $path]
    set count [regsub -all -line {^noise_mv = .*$} $text {noise_mv = 0} text]
    if {$count != 1} {
        error "$path gives noise_mv $count times, not once"
    }
    deck::spill $quiet $text
    return $quiet
}

# Block runs, then the model without noise on the ramp's steps
proc ramp::model_rows {work} {
    variable steps
    set parameters [file join $work parameters.txt]
    progress "block runs for the model parameters"
    block_params::run_child $parameters [file join $work block_params.log]
    set parameters [quiet_parameters $parameters [file join $work parameters_quiet.txt]]

    set inputs [inputs $steps]
    set steps_file [file join $work steps.txt]
    deck::spill $steps_file [join $inputs \n]\n
    progress "model on the same steps"
    set folder [file join $work model]
    set image [model::compile $folder]
    set codes [model::steps $image $parameters $steps_file $folder]
    if {[llength $codes] != $steps} {
        error "the model gave [llength $codes] codes for $steps steps"
    }
    set rows {}
    foreach step [lsearch -all $inputs *] input $inputs code $codes {
        lappend rows [list $step $input $code]
    }
    return $rows
}

proc ramp::main {} {
    global env
    variable steps
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set work $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)

    # Start the transistor ramp in parts, one ngspice run on one thread each
    set cores [cores]
    set parts [part_count $cores]
    progress "$cores cores, $parts part(s)"
    set runs {}
    set part 0
    foreach bound [part_bounds $steps $parts] {
        lassign $bound first count
        set channel [start_part $work $part $first $count $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $corner]
        lappend runs [file join $work part$part] $channel
        incr part
    }

    # Run the block runs beside the parts where a core is left, else after them
    if {$parts < $cores} {
        if {[catch {model_rows $work} model_rows]} {
            foreach {folder channel} $runs {
                catch {close $channel}
            }
            error $model_rows
        }
    }

    # Collect the transistor codes
    set rows {}
    set warmup_rows {}
    set failed {}
    foreach {folder channel} $runs {
        if {[catch {
            set figures [deck::finish $channel $folder {cpu_s}]
            progress "[file tail $folder] done, [dict get $figures cpu_s] s CPU"
            lappend rows {*}[codelog::load [file join $folder codes.log]]
            lappend warmup_rows {*}[warmup_rows [file join $folder warmup.log]]
        } message]} {
            lappend failed $message
        }
    }
    if {[llength $failed]} {
        error [join $failed "; "]
    }
    if {![info exists model_rows]} {
        set model_rows [model_rows $work]
    }

    # Refuse a ramp with a step missing or given twice
    set rows [lsort -integer -index 0 $rows]
    if {[lmap row $rows {lindex $row 0}] ne [lsearch -all [inputs $steps] *]} {
        error "the parts did not give steps 0 to [expr {$steps - 1}] once each"
    }
    write_log [file join $work codes.log] $rows
    write_log [file join $work model_codes.log] $model_rows

    set differing [warmup_mismatches $warmup_rows $rows]
    progress "$differing of [llength $warmup_rows] warm-up codes differ from the same step on the ramp"

    # Compare the logs as written
    set figures [compare [codelog::load [file join $work codes.log]] \
        [codelog::load [file join $work model_codes.log]]]
    dict for {name value} $figures {
        puts "$name = $value"
    }
    cpu_seconds::report
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ramp::main} message]} {
        puts stderr "ramp_bench: $message"
        exit 1
    }
}
