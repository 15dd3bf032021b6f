# Spectrum tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root scripts spectrum.tcl]

proc spectrum_of {name args} {
    return [run_script spectrum.tcl [file join $::cases $name] {*}$args]
}

proc sndr_of {name args} {
    lassign [spectrum_of $name {*}$args] status output
    if {$status != 0} {
        return -code error "spectrum.tcl failed on $name: $output"
    }
    return [figure $output sndr_db]
}

# Take SNDR as input power over the variance of the quantisation error
proc direct_sndr {name} {
    set rows [case_rows $name]
    set count [llength $rows]
    set signal 0.0
    set error_sum 0.0
    set error_squares 0.0
    foreach row $rows {
        lassign $row input code
        set error [expr {$code - 32 - $input}]
        set signal [expr {$signal + $input * $input}]
        set error_sum [expr {$error_sum + $error}]
        set error_squares [expr {$error_squares + $error * $error}]
    }
    set variance [expr {$error_squares / $count - ($error_sum / $count) ** 2}]
    return [expr {10.0 * log10(($signal / $count) / $variance)}]
}

proc within {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance}]
}

# Ideal 6-bit sine, 64 samples at bin 31, -0.5 dBFS
test sine-1 {sample count and signal bin} {
    lassign [spectrum_of sine_full.log] status output
    list $status [figure $output samples] [figure $output signal_bin]
} {0 64 31}

test sine-2 {SNDR agrees with the direct sum of the quantisation error} {
    set sndr [sndr_of sine_full.log]
    set direct [direct_sndr sine_full.log]
    puts "    sine_full: spectrum $sndr dB, direct sum [format %.3f $direct] dB"
    within $sndr $direct 0.1
} 1

test sine-3 {SNDR is near 6.02 N + 1.76 - 0.5 dB} {
    within [sndr_of sine_full.log] [expr {6.02 * 6 + 1.76 - 0.5}] 1.0
} 1

test sine-4 {--bin 31 gives the same SNDR} {
    expr {[sndr_of sine_full.log --bin 31] == [sndr_of sine_full.log]}
} 1

# Half amplitude
test half-1 {half amplitude agrees with the direct sum} {
    set sndr [sndr_of sine_half.log]
    set direct [direct_sndr sine_half.log]
    puts "    sine_half: spectrum $sndr dB, direct sum [format %.3f $direct] dB"
    within $sndr $direct 0.1
} 1

test half-2 {half amplitude reads about 6 dB lower} {
    set drop [expr {[sndr_of sine_full.log] - [sndr_of sine_half.log]}]
    puts "    drop [format %.2f $drop] dB"
    expr {$drop > 4.5 && $drop < 7.5}
} 1

# Codes against an ideal quantiser of the four-parameter fit
test mismatch-1 {ideal codes clear of every threshold give no mismatch} {
    lassign [spectrum_of sine_clear.log] status output
    list $status [figure $output code_mismatches]
} {0 0}

test mismatch-2 {one code raised by one gives one mismatch} {
    lassign [spectrum_of sine_clear_altered.log] status output
    list $status [figure $output code_mismatches]
} {0 1}

test mismatch-3 {the fit finds the sine's amplitude, offset and bin} {
    set inputs [lmap row [case_rows sine_clear.log] {lindex $row 0}]
    lassign [spectrum::sine_fit $inputs 31] a b offset frequency
    list [within [expr {hypot($a, $b)}] 30.676 1e-5] [within $offset 0.0 1e-6] \
        [within [expr {$frequency * 64 / (2 * acos(-1))}] 31.0 1e-9]
} {1 1 1}

test mismatch-4 {a code lowered by one counts, and so does each of two} {
    set codes [lmap row [case_rows sine_clear.log] {lindex $row 1}]
    set lowered [lreplace $codes 10 10 [expr {[lindex $codes 10] - 1}]]
    set both [lreplace $lowered 40 40 [expr {[lindex $codes 40] + 1}]]
    list [spectrum::code_mismatches $lowered 31] [spectrum::code_mismatches $both 31]
} {1 2}

test mismatch-5 {an offset of one code is the fit's, not a mismatch} {
    set inputs [lmap row [case_rows sine_clear.log] {lindex $row 0}]
    set offset [lmap x $inputs {expr {int(floor($x)) + 33}}]
    spectrum::code_mismatches $offset 31
} 0

test mismatch-6 {codes that hold no sine of their bin fail the fit} {
    set codes {}
    for {set n 0} {$n < 64} {incr n} {
        lappend codes [expr {$n % 2 ? 40 : 24}]
    }
    list [catch {spectrum::code_mismatches $codes 13} message] $message
} {1 {the sine fit did not converge in 20 passes}}

# Bad input
foreach {name case arguments} {
    bad-1 sine_garbled.log {}
    bad-2 sine_short.log {}
    bad-3 sine_noncoherent.log {}
    bad-4 sine_stuck.log {}
    bad-5 ramp.log {}
    bad-6 sine_full.log {--bin 30}
    bad-7 no_such_file.log {}
    bad-8 empty.log {}
} {
    test $name "$case $arguments fails with a message and no figure" {
        failure [spectrum_of $case {*}$arguments]
    } {1 0 1}
}

# Command line
test bench-1 {--bench reads codes.log in SIGNOFF_DIR} {
    set folder [makeDirectory spectrum_bench]
    file copy -force [file join $cases sine_full.log] [file join $folder codes.log]
    set env(SIGNOFF_DIR) $folder
    lassign [run_script spectrum.tcl --bench] status output
    unset env(SIGNOFF_DIR)
    removeDirectory spectrum_bench
    list $status [expr {[figure $output sndr_db] == [sndr_of sine_full.log]}]
} {0 1}

test usage-1 {--bin without a number fails} {
    failure [spectrum_of sine_full.log --bin]
} {1 0 1}

cleanupTests
