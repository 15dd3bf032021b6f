# CPU reader tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc cpu_of {pid {name ngspice}} {
    lassign [run_script cpu_seconds.tcl --proc [file join $::cases proc_tree] --pid $pid \
        --name $name --ticks 100] status output
    return [list $status [figure $output cpu_s]]
}

# Known answers: user plus system ticks of the nearest ngspice above
test known-1 {two levels up, 250 + 50 ticks} {
    cpu_of 102
} {0 3.0}

test known-2 {the process itself when it is the one named} {
    cpu_of 101 sh
} {0 0.0}

test known-3 {children's ticks are not counted} {
    cpu_of 101
} {0 3.0}

test known-4 {a name holding spaces and parentheses is matched whole, not ngspice} {
    cpu_of 201
} {1 absent}

test known-5 {a name holding spaces and parentheses still reads its ticks} {
    cpu_of 201 "x (ngspice) y"
} {0 5.0}

# A command bench counts itself and the children it waited for
source [file join $root scripts cpu_seconds.tcl]
test children-1 {own 30 + 10 ticks and children's 500 + 60 at 100 a second} {
    format %.1f [cpu_seconds::with_children [file join $cases proc_tree] 500]
} 6.0

test children-3 {children alone leave out the process's own 30 + 10 ticks} {
    format %.1f [cpu_seconds::children [file join $cases proc_tree] 500]
} 5.6

test children-2 {a garbled child tick count fails} {
    catch {cpu_seconds::with_children [file join $cases proc_tree] 400}
} 1

# Missing or garbled input must fail
test bad-1 {no ngspice above} {
    cpu_of 300
} {1 absent}

test bad-2 {no such process} {
    cpu_of 999
} {1 absent}

test bad-3 {a garbled tick count} {
    cpu_of 400
} {1 absent}

cleanupTests
