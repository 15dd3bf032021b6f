# Ramp bench tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root scripts ramp_bench.tcl]

set folder [file join [temporaryDirectory] ramp]
file mkdir $folder

# Rows of an ideal converter on the bench's 128 steps
proc ideal_rows {} {
    set rows {}
    set step 0
    foreach input [ramp::inputs 128] {
        lappend rows [list $step $input [codelog::ideal_code $input]]
        incr step
    }
    return $rows
}

# Rows of the model on the same steps with a parameter file of the cases
proc model_rows {name} {
    set steps_file [file join $::folder ramp_steps.txt]
    deck::spill $steps_file [join [ramp::inputs 128] \n]\n
    set codes [model::steps $::image [file join $::cases model_$name.params] $steps_file $::folder]
    set rows {}
    foreach row [ideal_rows] code $codes {
        lappend rows [lreplace $row 2 2 $code]
    }
    return $rows
}

# Read the bound of a project row from the sign-off configuration
proc row_max {name} {
    set text [deck::slurp [file join $::root signoff coulisse.toml]]
    if {![regexp "\\n\\\[\\\[spec\\\]\\\]\\nname = \"$name\"\\n(.*?)\\n\\n" $text -> block]
        || ![regexp -line {^max = (\S+)$} $block -> limit]} {
        error "no row $name with a max in signoff/coulisse.toml"
    }
    return $limit
}

test compile-1 {model compiles} {
    set image [model::compile $folder]
    file isfile $image
} 1

# Steps and parts
test steps-1 {the 128 steps sit half an LSB apart between thresholds} {
    set inputs [ramp::inputs 128]
    list [llength $inputs] [lindex $inputs 0] [lindex $inputs 1] [lindex $inputs end]
} {128 -31.75 -31.25 31.75}

test parts-1 {one core runs one part, and a core is left for the block runs up to four parts} {
    lmap cores {1 2 3 4 5 8 64} {ramp::part_count $cores}
} {1 1 2 3 4 4 4}

test parts-2 {a core count that is not a positive integer fails} {
    list [catch {ramp::part_count 0} first] [catch {ramp::part_count 2x} second] $second
} {1 1 {the core count is not a positive integer: 2x}}

test parts-3 {three parts cover the 128 steps once} {
    ramp::part_bounds 128 3
} {{0 42} {42 43} {85 43}}

# Agreement with the model
test agree-1 {an ideal model on an ideal converter gives no mismatch} {
    dict get [ramp::compare [ideal_rows] [model_rows quiet]] code_mismatches
} 0

test agree-2 {the ideal ramp has every code and no error} {
    set figures [ramp::compare [ideal_rows] [model_rows quiet]]
    list [dict get $figures missing_codes] [dict get $figures max_code_error_lsb] \
        [dict get $figures model_code_diff_lsb] [dict get $figures model_missing_codes]
} {0 0 0 0}

# Segment 6 spans 16 to 24 LSB, 16 steps, and +0.3 LSB moves each step at .75 into the next code.
test agree-3 {+0.3 LSB on segment 6 of the model gives 8 mismatches of 1 LSB} {
    set figures [ramp::compare [ideal_rows] [model_rows offset_high]]
    list [dict get $figures code_mismatches] [dict get $figures model_code_diff_lsb]
} {8 1}

test agree-4 {the same in the other order} {
    set figures [ramp::compare [model_rows offset_high] [ideal_rows]]
    list [dict get $figures code_mismatches] [dict get $figures model_code_diff_lsb]
} {8 1}

# The agreement row passes this model at 1 LSB; model_code_mismatches must fail it.
test agree-5 {+0.3 LSB on one segment fails model_code_mismatches and passes agreement} {
    set figures [ramp::compare [ideal_rows] [model_rows offset_high]]
    list [expr {[dict get $figures code_mismatches] > [row_max model_code_mismatches]}] \
        [expr {[dict get $figures model_code_diff_lsb] <= 1}]
} {1 1}

test agree-6 {a model log missing a step fails} {
    list [catch {ramp::compare [ideal_rows] [lrange [model_rows quiet] 1 end]} message] $message
} {1 {the transistor and model logs do not hold the same steps}}

test agree-7 {a model log with a step twice fails} {
    set rows [model_rows quiet]
    list [catch {ramp::compare [ideal_rows] [lreplace $rows 5 5 [lindex $rows 4]]} message] $message
} {1 {the transistor and model logs do not hold the same steps}}

# Warm-up codes
test warmup-1 {warm-up codes are compared with their step on the ramp} {
    set rows {{0 -31.75 0} {1 -31.25 0} {2 -30.75 1}}
    list [ramp::warmup_mismatches {{0 -31.75 0} {0 -31.75 0}} $rows] \
        [ramp::warmup_mismatches {{0 -31.75 5} {2 -30.75 1}} $rows] \
        [ramp::warmup_mismatches {{2 -30.75 0} {1 -31.25 1}} $rows]
} {0 1 2}

test warmup-2 {a warm-up step that is not on the ramp fails} {
    list [catch {ramp::warmup_mismatches {{9 -27.25 9}} {{0 -31.75 0}}} message] $message
} {1 {warm-up step 9 is not on the ramp}}

test warmup-3 {a warm-up log reads with repeated steps, and a garbled one fails} {
    set path [file join $folder warmup.log]
    deck::spill $path "# coulisse warm-up codes\n# columns: step input_lsb code5 code4 code3 code2 code1 code0\n0 -31.75 0 0 0 0 0 1\n0 -31.75 0 0 0 0 0 0\n"
    set good [ramp::warmup_rows $path]
    deck::spill $path "# columns: step input_lsb code5 code4 code3 code2 code1 code0\n0 -31.75 0 0 0 0 0 2\n"
    list $good [catch {ramp::warmup_rows $path}]
} {{{0 -31.75 1} {0 -31.75 0}} 1}

# The model runs without noise on the ramp
test quiet-1 {the quiet copy sets noise_mv to zero and keeps every other line} {
    set quiet [ramp::quiet_parameters [file join $cases model_ideal.params] [file join $folder quiet.params]]
    set before [split [deck::slurp [file join $cases model_ideal.params]] \n]
    set after [split [deck::slurp $quiet] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    list [llength $before] [llength $after] $changed
} {59 59 {{noise_mv = 0}}}

test quiet-2 {a parameter file without noise_mv fails} {
    set path [file join $folder no_noise.params]
    deck::spill $path "residue_gain_0 = 4\n"
    list [catch {ramp::quiet_parameters $path [file join $folder quiet.params]} message] \
        [string match "*gives noise_mv 0 times, not once" $message]
} {1 1}

# Command line
test command-1 {without the sign-off settings the bench fails and prints no figure} {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set result [run_script ramp_bench.tcl]
    array set env $saved
    lassign $result status output
    list $status [regexp -line {^\w+ = } $output] [string match "*SIGNOFF_DIR is not set*" $output]
} {1 0 1}

file delete -force $folder
cleanupTests
