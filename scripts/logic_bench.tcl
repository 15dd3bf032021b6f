#!/usr/bin/env tclsh
# Output stage logic bench

set root [file dirname [file dirname [file normalize [info script]]]]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $work
set image [file join $work output_stage_tb.vvp]

# Compile the self-checking testbench with the output stage
puts "compiling output_stage_tb"
if {[catch {exec iverilog -g2012 -Wall -s output_stage_tb -o $image \
        [file join $root rtl output_stage.sv] [file join $root benches output_stage_tb.sv] 2>@1} message]} {
    puts stderr "iverilog failed: $message"
    exit 1
}

# Run it and pass its figures on
puts "running output_stage_tb"
if {[catch {exec vvp -n $image} output]} {
    puts stderr "vvp failed: $output"
    exit 1
}
puts $output

# Refuse a run that printed no figures
foreach name {checks failures unknown_outputs} {
    if {![regexp -line "^$name = (\\d+)\$" $output -> value($name)]} {
        puts stderr "the testbench printed no '$name = N' line"
        exit 1
    }
}
if {$value(checks) == 0} {
    puts stderr "the testbench checked nothing"
    exit 1
}

# Report the CPU of the bench and its tools
source [file join $root scripts cpu_seconds.tcl]
cpu_seconds::report
