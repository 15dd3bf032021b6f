#!/usr/bin/env tclsh
# Ramp bench, transistors against the model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts deck.tcl]
source [file join $root scripts code_reader.tcl]
source [file join $root scripts model.tcl]

set steps 128
set parts 4

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "ramp_bench: $name is not set"
        exit 1
    }
}
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

# Start the transistor ramp in parts
# Each part is its own ngspice run on one thread, so the ramp takes a quarter of the
# time of one run. A part converts the four steps before its own first, so that every
# step follows the same conversions as in a single run.
set part_steps [expr {$steps / $parts}]
set runs {}
for {set part 0} {$part < $parts} {incr part} {
    set folder [file join $work part$part]
    file mkdir $folder
    set body [deck::body [file join $root benches ramp.sp] $folder]
    deck::replace_line $body ".param first_step = 0 steps = 128" \
        ".param first_step = [expr {$part * $part_steps}] steps = $part_steps"
    deck::wrapper $folder "Coulisse ramp, part $part at $corner" \
        [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $body]
    puts "ramp_bench: starting part $part, steps [expr {$part * $part_steps}] to [expr {($part + 1) * $part_steps - 1}]"
    lappend runs $folder [deck::start $folder]
}

# Extract the block parameters and run the model meanwhile
if {[catch {
    set parameters [file join $work parameters.txt]
    puts "ramp_bench: block runs for the model parameters"
    exec tclsh [file join $root scripts block_params.tcl] $parameters >@stdout 2>@stderr

    set inputs {}
    for {set step 0} {$step < $steps} {incr step} {
        lappend inputs [expr {-32 + ($step + 0.5) / 2.0}]
    }
    set steps_file [file join $work steps.txt]
    deck::spill $steps_file [join $inputs \n]\n
    puts "ramp_bench: model on the same steps"
    set folder [file join $work model]
    set image [model::compile $folder]
    set codes [model::steps $image $parameters $steps_file $folder]
    if {[llength $codes] != $steps} {
        error "the model gave [llength $codes] codes for $steps steps"
    }
    set model_rows {}
    foreach step [lsearch -all $inputs *] input $inputs code $codes {
        lappend model_rows [list $step $input $code]
    }
} message]} {
    puts stderr "ramp_bench: $message"
    foreach {folder channel} $runs {
        catch {close $channel}
    }
    exit 1
}

# Collect the transistor codes
set rows {}
set failed 0
foreach {folder channel} $runs {
    if {[catch {
        deck::finish $channel $folder {}
        lappend rows {*}[codelog::load [file join $folder codes.log]]
    } message]} {
        puts stderr "ramp_bench: $message"
        incr failed
    }
}
if {$failed} {
    exit 1
}

# Refuse a ramp with a step missing or given twice
set rows [lsort -integer -index 0 $rows]
set expected {}
for {set step 0} {$step < $steps} {incr step} {
    lappend expected $step
}
if {[lmap row $rows {lindex $row 0}] ne $expected} {
    puts stderr "ramp_bench: the parts did not give steps 0 to [expr {$steps - 1}] once each"
    exit 1
}

# Write both logs for the reader
proc write_log {path rows} {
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
write_log [file join $work codes.log] $rows
write_log [file join $work model_codes.log] $model_rows

# Compare and report
set model_rows [codelog::load [file join $work model_codes.log]]
lassign [codelog::max_code_difference $rows $model_rows] difference common
if {$common != $steps} {
    puts stderr "ramp_bench: the model gave $common of $steps steps"
    exit 1
}
puts "missing_codes = [codelog::missing_codes $rows]"
puts "max_code_error_lsb = [codelog::max_code_error $rows]"
puts "model_code_diff_lsb = $difference"
puts "model_missing_codes = [codelog::missing_codes $model_rows]"
