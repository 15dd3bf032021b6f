# Output stage tests in Icarus and ngspice

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set bench [file join [temporaryDirectory] output_stage_tb.vvp]

# Compile and run the self-checking testbench
test logic-1 {testbench compiles with the output stage} {
    exec iverilog -g2012 -Wall -s output_stage_tb -o $bench \
        rtl/output_stage.sv benches/output_stage_tb.sv 2>@1
    file exists $bench
} 1

test logic-2 {every vector gives its code, bubbles, clamps and reset included} {
    set output [exec vvp -n $bench]
    puts [join [lmap line [split $output \n] {string cat "    " $line}] \n]
    list [figure $output checks] [figure $output failures] [figure $output unknown_outputs]
} {158 0 0}

# Run the logic bench as signoff does
test logic-3 {logic bench passes the testbench figures on} {
    set env(SIGNOFF_DIR) [temporaryDirectory]
    set output [exec tclsh scripts/logic_bench.tcl]
    unset env(SIGNOFF_DIR)
    list [figure $output checks] [figure $output failures] [figure $output unknown_outputs]
} {158 0 0}

# Build the d_cosim wrapper and run it under ngspice
test cosim-1 {wrapper builds for ivlng} {
    exec make -s -f rtl/rtl.mk rtl 2>@1
    file exists build/rtl/output_stage_cosim.vvp
} 1

test cosim-2 {smoke deck reads back the expected codes} {
    set output [exec ngspice -b benches/char/cosim_smoke.sp 2>@1]
    puts [join [lmap line [regexp -all -inline -line {^code at .*$} $output] {string cat "    " $line}] \n]
    figure $output smoke_failures
} 0

file delete $bench
cleanupTests
