#!/usr/bin/env tclsh
# Model bench, block parameters from this corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
source [file join $root scripts block_params.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "model_bench: $name is not set"
        exit 1
    }
}
set work $env(SIGNOFF_DIR)

if {[catch {
    # Extract the block parameters at this corner
    set parameters [file join $work parameters.txt]
    puts "model_bench: block runs at $env(SIGNOFF_CORNER)"
    block_params::run_child $parameters [file join $work block_params.log]

    # Run the model on the sine and the histogram ramp
    set folder [file join $work model]
    set image [model::compile $folder]
    set sndr_db [model::sndr $image $parameters $folder]
    set dnl_lsb [model::dnl $image $parameters $folder]
} message]} {
    puts stderr "model_bench: $message"
    exit 1
}

puts [format "sndr_db = %.3f" $sndr_db]
puts [format "dnl_lsb = %.3f" $dnl_lsb]
cpu_seconds::report
