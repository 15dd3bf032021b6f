# CPU table tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc table_of {args} {
    set folders {}
    foreach name $args {
        lappend folders [file join $::cases $name]
    }
    lassign [run_script cpu_table.tcl {*}$folders] status output
    return [list $status [figure $output cpu_min]]
}

proc row_of {name bench} {
    lassign [run_script cpu_table.tcl [file join $::cases $name]] status output
    if {![regexp -line "^$name/$bench\\s+(\\d+)\\s+(\\S+)\$" $output -> runs minutes]} {
        return absent
    }
    return [list $runs $minutes]
}

# Known answers
test known-1 {two corners of one bench add up} {
    row_of cpu_run spec/sine
} {2 15.0}

test known-2 {two cpu_s lines of one run add up} {
    row_of cpu_run faults/bias_no_startup/spec/bias
} {1 0.3}

test known-3 {the whole run is every bench together} {
    table_of cpu_run
} {0 19.0}

test known-4 {two run folders add up} {
    table_of cpu_run cpu_run
} {0 38.0}

test known-5 {a command's own runs below it are counted once, in its log} {
    row_of cpu_run spec/ramp
} {1 2.0}

test faults-1 {a fault run's benches count below its report, and a fault with none adds nothing} {
    list [table_of cpu_faults] [row_of cpu_faults faults/bias_dead/run/spec/bias]
} {{0 2.0} {1 1.5}}

test known-6 {a command bench's command.log is read, and its relayed block line is not} {
    row_of cpu_run spec/model
} {1 1.0}

# Missing or garbled input must fail
test bad-1 {a run without a cpu_s line} {
    lindex [table_of cpu_missing] 0
} 1

test bad-2 {a cpu_s value the table cannot read} {
    lindex [table_of cpu_garbled] 0
} 1

test bad-3 {a folder with no runs} {
    table_of cpu_empty
} {1 absent}

test bad-4 {no such folder} {
    table_of cpu_nowhere
} {1 absent}

test bad-5 {a missing run beside a good one still fails} {
    lindex [table_of cpu_run cpu_missing] 0
} 1

cleanupTests
