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
test known-1 {thresholds log gives the 22 thresholds, the DAC levels and the preamplifier check} {
    figures_of thresholds block_params_thresholds.log
} {coarse_threshold_lsb_1 -23.9043 coarse_threshold_lsb_2 -15.9395 coarse_threshold_lsb_3 -7.97461\
 coarse_threshold_lsb_4 -0.00976562 coarse_threshold_lsb_5 7.95898 coarse_threshold_lsb_6 15.9238\
 coarse_threshold_lsb_7 23.8887 fine_threshold_mv_0 -435.226 fine_threshold_mv_1 -373.001\
 fine_threshold_mv_2 -310.776 fine_threshold_mv_3 -248.55 fine_threshold_mv_4 -186.325\
 fine_threshold_mv_5 -124.1 fine_threshold_mv_6 -61.8439 fine_threshold_mv_7 0.350952\
 fine_threshold_mv_8 62.6068 fine_threshold_mv_9 124.832 fine_threshold_mv_10 187.057\
 fine_threshold_mv_11 249.283 fine_threshold_mv_12 311.508 fine_threshold_mv_13 373.734\
 fine_threshold_mv_14 435.959 dac_level_lsb_0 -27.7604 dac_level_lsb_1 -19.8289\
 dac_level_lsb_2 -11.8973 dac_level_lsb_3 -3.96578 dac_level_lsb_4 3.96578 dac_level_lsb_5 11.8973\
 dac_level_lsb_6 19.8289 dac_level_lsb_7 27.7604 preamp_drift_mv 0.00169688}

test known-2 {residue log gives gain, DAC time constant and settling time} {
    figures_of residue block_params_residue.log
} {residue_gain 3.93063 dac_tau_ns 0.563217 dac_settle_ns 9.38897}

test known-3 {noise log gives the input-referred estimate and ignores the other figures} {
    figures_of noise block_params_noise.log
} {input_noise_mv 0.227468}

# Missing, garbled or doubtful figures must fail
test bad-1 {a missing threshold fails} {
    figures_of thresholds block_params_missing.log
} {failed {figure fine_threshold_mv_9 was not printed}}

test bad-2 {a garbled number fails} {
    figures_of residue block_params_garbled.log
} {failed {figure residue_gain is not a number: "3.93O63"}}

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
} {failed {figure residue_gain was not printed}}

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
