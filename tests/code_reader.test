# Code reader tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc read_case {args} {
    set files {}
    foreach name $args {
        lappend files [file join $::cases $name]
    }
    return [run_script code_reader.tcl {*}$files]
}

proc figures {result args} {
    lassign $result status output
    set values [list $status]
    foreach name $args {
        lappend values [figure $output $name]
    }
    return $values
}

# Known ramp
test ramp-1 {ideal 128-step ramp has every code and no error} {
    figures [read_case ramp.log] missing_codes max_code_error_lsb
} {0 0 0}

# Unequal errors in both orders
test errors-1 {+1 then -3 LSB: worst is 3, codes 10 and 40 missing} {
    figures [read_case ramp_small_error_first.log] missing_codes max_code_error_lsb
} {0 2 3}

test errors-2 {-3 then +1 LSB: worst is 3, codes 10 and 40 missing} {
    figures [read_case ramp_large_error_first.log] missing_codes max_code_error_lsb
} {0 2 3}

test compare-1 {model difference with the larger difference last} {
    figures [read_case ramp_small_error_first.log ramp.log] model_code_diff_lsb
} {0 3}

test compare-2 {model difference with the larger difference first} {
    figures [read_case ramp.log ramp_large_error_first.log] model_code_diff_lsb
} {0 3}

test compare-3 {model difference between two damaged logs} {
    figures [read_case ramp_small_error_first.log ramp_large_error_first.log] model_code_diff_lsb
} {0 4}

# Steps 20, 21, 80 and 81 differ in each damaged log, by different amounts
test mismatch-1 {four differing steps with the smaller error first, in both orders} {
    list [figures [read_case ramp_small_error_first.log ramp.log] code_mismatches] \
        [figures [read_case ramp.log ramp_small_error_first.log] code_mismatches]
} {{0 4} {0 4}}

test mismatch-2 {the same log twice gives no mismatch} {
    figures [read_case ramp.log ramp.log] code_mismatches
} {0 0}

test mismatch-3 {two damaged logs differ at the same four steps} {
    figures [read_case ramp_small_error_first.log ramp_large_error_first.log] code_mismatches
} {0 4}

test compare-4 {no model difference without a second log} {
    figures [read_case ramp.log] model_code_diff_lsb code_mismatches
} {0 absent absent}

# Bit order
test order-1 {LSB-first columns named in the header read as the ramp} {
    figures [read_case ramp_lsb_first.log] missing_codes max_code_error_lsb
} {0 0 0}

test order-2 {shuffled columns named in the header read as the ramp} {
    figures [read_case ramp_columns_shuffled.log] missing_codes max_code_error_lsb
} {0 0 0}

# Bit reversal permutes 0..63, so the slip shows as code error and loses no code
test order-3 {LSB-first data under an MSB-first header shows the error} {
    set worst 0
    foreach row [case_rows ramp.log] {
        lassign $row input code
        set reversed 0
        for {set k 0} {$k < 6} {incr k} {
            set reversed [expr {($reversed << 1) | (($code >> $k) & 1)}]
        }
        set worst [expr {max($worst, abs($reversed - $code))}]
    }
    list $worst [figures [read_case ramp_bits_reversed.log] missing_codes max_code_error_lsb]
} {49 {0 0 49}}

# Bad input
foreach {name case} {
    garbled-1 garbled_short_line.log
    garbled-2 garbled_bit.log
    garbled-3 garbled_letter.log
    garbled-4 garbled_input.log
    garbled-5 no_header.log
    garbled-6 missing_column.log
    garbled-7 empty.log
    garbled-8 duplicate_step.log
    garbled-9 no_such_file.log
} {
    test $name "$case fails with a message and no figure" {
        failure [read_case $case]
    } {1 0 1}
}

test garbled-10 {a garbled second log fails} {
    failure [read_case ramp.log garbled_bit.log]
} {1 0 1}

# Command line
test bench-1 {--bench reads codes.log in SIGNOFF_DIR} {
    set folder [makeDirectory code_reader_bench]
    file copy -force [file join $cases ramp_small_error_first.log] [file join $folder codes.log]
    set env(SIGNOFF_DIR) $folder
    set result [figures [run_script code_reader.tcl --bench] missing_codes max_code_error_lsb]
    unset env(SIGNOFF_DIR)
    removeDirectory code_reader_bench
    set result
} {0 2 3}

test bench-2 {--bench without SIGNOFF_DIR fails} {
    unset -nocomplain env(SIGNOFF_DIR)
    failure [run_script code_reader.tcl --bench]
} {1 0 1}

test usage-1 {no argument fails} {
    failure [run_script code_reader.tcl]
} {1 0 1}

cleanupTests
