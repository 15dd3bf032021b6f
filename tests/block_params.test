# Block parameter tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root scripts block_params.tcl]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a case log as the run named would, returning the figures or the error message
proc figures_of {run name} {
    if {[catch {block_params::read_figures [case_text $name] [block_params::expected $run]} result]} {
        return [list failed $result]
    }
    return $result
}

# Known answers
test known-1 {thresholds log gives the 22 thresholds and the clock and preamplifier checks} {
    figures_of thresholds block_params_thresholds.log
} {coarse_threshold_lsb_1 -23.8027 coarse_threshold_lsb_2 -15.877 coarse_threshold_lsb_3 -7.91992\
 coarse_threshold_lsb_4 -0.0136719 coarse_threshold_lsb_5 7.91992 coarse_threshold_lsb_6 15.877\
 coarse_threshold_lsb_7 23.791 fine_threshold_mv_0 -432.877 fine_threshold_mv_1 -370.895\
 fine_threshold_mv_2 -308.975 fine_threshold_mv_3 -248.642 fine_threshold_mv_4 -186.722\
 fine_threshold_mv_5 -123.581 fine_threshold_mv_6 -62.2406 fine_threshold_mv_7 -0.167847\
 fine_threshold_mv_8 62.2101 fine_threshold_mv_9 123.703 fine_threshold_mv_10 186.722\
 fine_threshold_mv_11 248.642 fine_threshold_mv_12 308.975 fine_threshold_mv_13 370.895\
 fine_threshold_mv_14 432.877 preamp_drift_mv 0.0576339 coarse_clock_ns 0.620383 fine_clock_ns 10.9451}

test known-2 {residue log gives the DAC level, gain and offset of each segment} {
    figures_of residue block_params_residue.log
} {dac_level_lsb_0 -27.7573 dac_level_lsb_1 -19.8267 dac_level_lsb_2 -11.896 dac_level_lsb_3 -3.96533\
 dac_level_lsb_4 3.96533 dac_level_lsb_5 11.896 dac_level_lsb_6 19.8267 dac_level_lsb_7 27.7573\
 residue_gain_0 4.06773 residue_gain_1 4.06651 residue_gain_2 4.07045 residue_gain_3 4.07364\
 residue_gain_4 4.07297 residue_gain_5 4.06878 residue_gain_6 4.06395 residue_gain_7 4.06668\
 residue_offset_mv_0 -1.68103 residue_offset_mv_1 -1.54914 residue_offset_mv_2 -1.03075\
 residue_offset_mv_3 -0.36045 residue_offset_mv_4 0.367314 residue_offset_mv_5 1.01426\
 residue_offset_mv_6 1.64727 residue_offset_mv_7 2.03758}

test known-4 {the residue log's gain and offset rebuild its two readings of segment 0} {
    set figures [figures_of residue block_params_residue.log]
    set gain [dict get $figures residue_gain_0]
    set level [dict get $figures dac_level_lsb_0]
    set offset [dict get $figures residue_offset_mv_0]
    regexp -line {^conversion 1: .*residue output (\S+) mV$} [case_text block_params_residue.log] -> low
    regexp -line {^conversion 2: .*residue output (\S+) mV$} [case_text block_params_residue.log] -> high
    list [expr {abs($gain * (-31 - $level) * 15.625 + $offset - $low) < 0.01}] \
        [expr {abs($gain * (-25 - $level) * 15.625 + $offset - $high) < 0.01}]
} {1 1}

test known-3 {noise log gives the input-referred estimate and ignores the other figures} {
    figures_of noise block_params_noise.log
} {input_noise_mv 0.227468}

# Missing, garbled or doubtful figures must fail
test bad-1 {a missing threshold fails} {
    figures_of thresholds block_params_missing.log
} {failed {figure fine_threshold_mv_9 was not printed}}

test bad-2 {a garbled number fails} {
    figures_of residue block_params_garbled.log
} {failed {figure residue_gain_3 is not a number: "4.07O64"}}

test bad-3 {nan is not a figure} {
    figures_of noise block_params_nan.log
} {failed {figure input_noise_mv is not a number: "nan"}}

test bad-4 {an ngspice error voids the log} {
    lindex [figures_of residue block_params_error.log] 0
} failed

test bad-5 {a figure printed twice fails} {
    figures_of noise block_params_twice.log
} {failed {figure input_noise_mv was printed 2 times}}

test bad-6 {the wrong log for a run fails on its first figure} {
    figures_of residue block_params_noise.log
} {failed {figure dac_level_lsb_0 was not printed}}

# Deck bodies and the command line
test body-1 {a deck body loses its title line and .end, and its top level is copied} {
    set folder [makeDirectory body]
    set body [deck::slurp [deck::body [file join $root benches model residue.sp] $folder]]
    list [string match "Coulisse*" $body] [regexp -line {^\.end\s*$} $body] \
        [regexp -line "^\\.include [file join $folder coulisse_core.spice]\$" $body] \
        [file exists [file join $folder coulisse_core.spice]]
} {0 0 1 1}

test body-2 {a missing deck fails} {
    list [catch {deck::body [file join $root benches model absent.sp] [makeDirectory body]} message] $message
} [list 1 "no file [file join $root benches model absent.sp]"]

test command-1 {without the sign-off settings the script fails and prints no figure} {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set result [run_script block_params.tcl params.txt]
    array set env $saved
    lassign $result status output
    list $status [regexp -line {^\w+ = } $output] [string match "*SIGNOFF_HEADER is not set*" $output]
} {1 0 1}

test command-2 {a wrong argument count fails} {
    lassign [run_script block_params.tcl] status output
    list $status [string match "*usage: block_params.tcl OUTFILE*" $output]
} {1 1}

cleanupTests
