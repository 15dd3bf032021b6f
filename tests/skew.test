# Skew tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc skew_of {name} {
    return [run_script skew.tcl [file join $::cases $name]]
}

proc skew_figures {name} {
    lassign [skew_of $name] status output
    return [list $status [figure $output coarse_instant_ns] [figure $output main_instant_ns] \
        [figure $output out_of_order] [figure $output held_slope_ratio] [figure $output skew_ns]]
}

# Known answers
test known-1 {main instant 0.1 ns, c4 flips between 0.3 and 0.4 ns} {
    skew_figures skew_known.log
} {0 0.350 0.100 0 1.000 0.250}

test known-2 {rows out of order give the same instants} {
    skew_figures skew_shuffled.log
} {0 0.350 0.100 0 1.000 0.250}

test known-3 {coarse ahead of the main path gives a negative skew} {
    skew_figures skew_negative.log
} {0 -0.150 0.500 0 1.000 -0.650}

test known-4 {a held slope twice the nominal one shows in the ratio, not in the instant} {
    skew_figures skew_slope2.log
} {0 0.350 0.100 0 2.000 0.250}

test known-5 {a one after the first zero is counted, and the first zero sets the instant} {
    skew_figures skew_bubble.log
} {0 0.350 0.100 1 1.000 0.250}

# Missing or garbled input must fail
foreach {name case} {
    bad-1 skew_no_slope.log
    bad-2 skew_garbled.log
    bad-3 skew_reversed.log
    bad-4 skew_never_zero.log
    bad-5 skew_empty.log
    bad-6 skew_absent.log
} {
    test $name "$case fails with no figure" {
        failure [skew_of $case]
    } {1 0 1}
}

cleanupTests
