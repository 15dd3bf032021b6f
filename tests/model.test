# Real-number model tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root scripts model.tcl]

set folder [file join [temporaryDirectory] model]
set ideal_sndr_db [expr {6.02 * 6 + 1.76 - 0.5}]

proc params {name} {
    return [file join $::cases model_$name.params]
}

# Run a figure once per parameter file and keep it
proc model_figure {kind name} {
    if {![info exists ::figures($kind,$name)]} {
        set ::figures($kind,$name) [model::$kind $::image [params $name] $::folder]
        puts [format "    %s %s = %.3f" $name $kind $::figures($kind,$name)]
    }
    return $::figures($kind,$name)
}

proc ideal_code {input} {
    return [expr {min(max(int(floor($input)) + 32, 0), 63)}]
}

# Count the rows whose code is not the ideal code of their input
proc non_ideal_codes {rows} {
    set count 0
    foreach row $rows {
        lassign $row index input code
        if {$code != [ideal_code $input]} {
            incr count
        }
    }
    return $count
}

proc within {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance}]
}

# Return 1 and whether the message names the cause, or 0 and the result of a call that passed
proc refusal {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return [list 0 $message]
    }
    puts "    refused: $message"
    return [list 1 [regexp -- $pattern $message]]
}

# Build
test compile-1 {model compiles with the output stage} {
    set image [model::compile $folder]
    file isfile $image
} 1

# Ideal converter
test ideal-1 {ideal parameters give the ideal 6-bit SNDR at -0.5 dBFS} {
    within [model_figure sndr ideal] $ideal_sndr_db 0.5
} 1

test ideal-2 {ideal parameters give a DNL under 0.1 LSB} {
    expr {[model_figure dnl ideal] < 0.1}
} 1

test ideal-3 {without noise every sine code is the ideal code} {
    set output [file join $folder quiet_sine.txt]
    set count [model::run $image [params quiet] sine $output +points=4096 +bin=2039]
    set rows [model::read_codes $output 4096]
    list $count [non_ideal_codes $rows]
} {4096 0}

test ideal-4 {without noise the ramp hits every code with the ideal code} {
    set output [file join $folder quiet_ramp.txt]
    model::run $image [params quiet] ramp $output +points=4096
    set rows [model::read_codes $output 4096]
    set codes [lsort -unique -integer [lmap row $rows {lindex $row 2}]]
    list [llength $codes] [non_ideal_codes $rows]
} {64 0}

# Known inputs, one conversion each
test steps-1 {known inputs give exactly the ideal codes} {
    set inputs {-31.75 -0.25 0.25 17.3 31.75 -40 -24.5 -23.5 8.5 40}
    set expected [lmap input $inputs {ideal_code $input}]
    set codes [model::steps $image [params quiet] [file join $cases model_steps.txt] $folder]
    puts "    codes $codes"
    list [expr {$codes eq $expected}] $codes
} {1 {0 31 32 49 63 0 7 8 40 63}}

test steps-2 {the steps output carries the inputs in order} {
    set rows [model::read_codes [file join $folder steps.txt] 10]
    lmap row $rows {expr {double([lindex $row 1])}}
} {-31.75 -0.25 0.25 17.3 31.75 -40.0 -24.5 -23.5 8.5 40.0}

# A comparator fires only above its threshold, so an input exactly on a coarse
# transition (0, -24 and 8 LSB) or a fine one (1 and -31 LSB) takes the lower code.
test steps-3 {inputs exactly on a transition take the lower code} {
    model::steps $image [params quiet] [file join $cases model_steps_transitions.txt] $folder
} {31 7 39 32 0}

test steps-4 {a DAC level half an LSB high moves the codes of its own segment only} {
    set file [file join $cases model_steps_low_segment.txt]
    list [model::steps $image [params quiet] $file $folder] \
        [model::steps $image [params level_high] $file $folder]
} {{1 2 25} {0 1 25}}

# Residue gain and offset of one segment
# Segment 2 spans -16 to -8 LSB around its level -12; 10 % more gain moves the steps
# 3.75 LSB from the level by 0.375 LSB, across a transition.
test segment-1 {10 % more gain in segment 2 moves the outer codes of segment 2 only} {
    set file [file join $cases model_steps_segments.txt]
    list [model::steps $image [params quiet] $file $folder] \
        [model::steps $image [params gain_segment] $file $folder]
} {{16 19 23 8 48 48 55 40} {15 19 24 8 48 48 55 40}}

# Segment 6 spans 16 to 24 LSB; +0.3 LSB moves the steps at .75 into the next code.
test segment-2 {+0.3 LSB of offset in segment 6 moves its steps at .75 only} {
    model::steps $image [params offset_high] [file join $cases model_steps_segments.txt] $folder
} {16 19 23 8 49 48 56 40}

# Noise
test noise-1 {the same seed repeats the codes and another seed changes a few} {
    set runs {}
    foreach {name seed} {first 1 again 1 other 2} {
        set output [file join $folder noise_$name.txt]
        model::run $image [params ideal] sine $output +points=4096 +bin=2039 +seed=$seed
        lappend runs [lmap row [model::read_codes $output 4096] {lindex $row 2}]
    }
    lassign $runs first again other
    set changed 0
    foreach a $first b $other {
        incr changed [expr {$a != $b}]
    }
    puts "    seed 2 changes $changed of 4096 codes"
    list [expr {$first eq $again}] [expr {$changed > 0 && $changed < 400}]
} {1 1}

# Residue gain
test gain-1 {residue gain 2 drops the SNDR by several dB} {
    set drop [expr {[model_figure sndr ideal] - [model_figure sndr gain_half]}]
    expr {$drop > 4.0}
} 1

test gain-2 {residue gain 2 raises the DNL to at least 0.5 LSB} {
    expr {[model_figure dnl gain_half] >= 0.5}
} 1

test gain-3 {residue gain -4 wrecks the SNDR} {
    expr {[model_figure sndr gain_negative] < 20.0}
} 1

# Thresholds
test coarse-1 {a coarse threshold 2 LSB high leaves the SNDR within 0.2 dB} {
    within [model_figure sndr coarse_high] [model_figure sndr ideal] 0.2
} 1

test coarse-2 {a coarse threshold 2 LSB high leaves the DNL under 0.1 LSB} {
    expr {[model_figure dnl coarse_high] < 0.1}
} 1

test fine-1 {a fine threshold half a step high gives a DNL of 0.5 LSB} {
    within [model_figure dnl fine_high] 0.5 0.1
} 1

# Bad parameter files
foreach {name case pattern} {
    params-1 missing {residue_offset_mv_7 is missing}
    params-2 garbled {residue_gain_3 is not a number: 4.0x}
    params-3 duplicate {fine_threshold_mv_3 given twice}
    params-4 unknown {unknown parameter dac_tau_ns}
    params-5 no_value {expected name = value}
    params-6 absent {cannot open parameter file}
    params-8 nan {residue_offset_mv_2 is not a number: nan}
    params-9 infinite {residue_gain_0 is not a finite number: 1e999}
} {
    test $name "$case parameter file is refused" {
        refusal {model::sndr $image [params $case] $folder} $pattern
    } {1 1}
}

test params-7 {a refused parameter file leaves no figure from an earlier run} {
    model::run $image [params ideal] ramp [file join $folder stale.txt] +points=4096
    refusal {model::dnl $image [params missing] $folder} {residue_offset_mv_7 is missing}
} {1 1}

# Bad runs
test run-1 {an unknown mode fails} {
    refusal {model::run $image [params ideal] noise [file join $folder noise.txt]} {unknown mode noise}
} {1 1}

test run-2 {a garbled steps file fails} {
    refusal {model::steps $image [params quiet] [file join $cases model_steps_garbled.txt] $folder} \
        {not a number: 0.25q}
} {1 1}

test run-3 {a missing steps file fails} {
    refusal {model::steps $image [params quiet] [file join $cases no_such_steps.txt] $folder} \
        {no steps file}
} {1 1}

test run-4 {a missing image fails} {
    refusal {model::sndr [file join $folder no_such.vvp] [params ideal] $folder} {no compiled model}
} {1 1}

# Output reader
test read-1 {a good output reads back} {
    model::read_codes [file join $cases model_codes_good.txt] 3
} {{0 -31.750000 0} {1 -0.250000 31} {2 0.250000 32}}

foreach {name case count pattern} {
    read-2 model_codes_garbled.txt 3 {code is not 0 to 63: 3x}
    read-3 model_codes_skipped.txt 3 {index 3 out of sequence}
    read-4 model_codes_range.txt 3 {code is not 0 to 63: 64}
    read-5 model_codes_short_line.txt 3 {expected index input_lsb code}
    read-6 model_codes_empty.txt 3 {no conversions}
    read-7 model_codes_good.txt 4 {3 conversions, expected 4}
    read-8 no_such_codes.txt 3 {no model output}
} {
    test $name "$case is refused" {
        refusal {model::read_codes [file join $cases $case] $count} $pattern
    } {1 1}
}

# Command line
test main-1 {model.tcl prints the figures and the step codes} {
    lassign [run_script model.tcl [params ideal] --folder [file join $folder main] \
        --steps [file join $cases model_steps.txt]] status output
    list $status [within [figure $output sndr_db] $ideal_sndr_db 0.5] \
        [expr {[figure $output dnl_lsb] < 0.1}] [figure $output steps] [figure $output step_codes]
} {0 1 1 10 0,31,32,49,63,0,7,8,40,63}

test main-2 {model.tcl fails on a missing parameter with no figure} {
    failure [run_script model.tcl [params missing] --folder [file join $folder main]]
} {1 0 1}

test main-3 {model.tcl without a parameter file fails} {
    failure [run_script model.tcl]
} {1 0 1}

file delete -force $folder
cleanupTests
