#!/usr/bin/env tclsh
# Coulisse SNDR from a code log

package require math::fourier
source [file join [file dirname [file normalize [info script]]] code_reader.tcl]

namespace eval spectrum {
    variable minimum_samples 16
    variable peak_margin_db 10.0
    variable leakage_margin_db 20.0
}

# Return the power of every DFT bin 0..N-1
# math::fourier takes the FFT at powers of two and the plain DFT otherwise.
proc spectrum::bin_powers {samples} {
    set powers {}
    foreach bin [math::fourier::dft $samples] {
        lassign $bin real imaginary
        lappend powers [expr {$real * $real + $imaginary * $imaginary}]
    }
    return $powers
}

# Fold bins 1..N/2 to one side
proc spectrum::one_sided {powers} {
    set count [llength $powers]
    set folded {}
    for {set k 1} {$k <= $count / 2} {incr k} {
        set power [lindex $powers $k]
        if {2 * $k != $count} {
            set power [expr {$power + [lindex $powers [expr {$count - $k}]]}]
        }
        lappend folded $power
    }
    return $folded
}

proc spectrum::decibels {ratio} {
    if {$ratio <= 0.0} {
        return -inf
    }
    return [expr {10.0 * log10($ratio)}]
}

# Find the signal bin and check that it stands alone
proc spectrum::signal_bin {folded wanted_bin} {
    variable peak_margin_db
    variable leakage_margin_db

    set peak 1
    for {set k 1} {$k <= [llength $folded]} {incr k} {
        if {[lindex $folded $k-1] > [lindex $folded $peak-1]} {
            set peak $k
        }
    }
    set peak_power [lindex $folded $peak-1]
    if {$wanted_bin ne "" && $wanted_bin != $peak} {
        error "the largest bin is $peak, not $wanted_bin"
    }

    # Reject a second tone and the leakage of a sine that is not coherent
    for {set k 1} {$k <= [llength $folded]} {incr k} {
        if {$k == $peak} {
            continue
        }
        set below [expr {-[decibels [expr {[lindex $folded $k-1] / $peak_power}]]}]
        set margin [expr {abs($k - $peak) == 1 ? $leakage_margin_db : $peak_margin_db}]
        if {$below < $margin} {
            error [format "bin %d is only %.1f dB below the signal bin %d, so the input is not one coherent sine" \
                $k $below $peak]
        }
    }
    return $peak
}

proc spectrum::sndr {samples wanted_bin} {
    variable minimum_samples

    set count [llength $samples]
    if {$count < $minimum_samples} {
        error "only $count samples, at least $minimum_samples are needed"
    }

    if {[tcl::mathfunc::min {*}$samples] == [tcl::mathfunc::max {*}$samples]} {
        error "the codes do not change, so there is no signal"
    }

    set folded [one_sided [bin_powers $samples]]
    set bin [signal_bin $folded $wanted_bin]
    set signal [lindex $folded $bin-1]
    set noise [expr {[::tcl::mathop::+ {*}$folded] - $signal}]
    if {$noise <= 0.0} {
        error "no noise or distortion at all, so the SNDR is unbounded"
    }
    return [list $bin [decibels [expr {$signal / $noise}]]]
}

proc spectrum::main {arguments} {
    set wanted_bin ""
    set paths {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set argument [lindex $arguments $i]
        if {$argument eq "--bin"} {
            set wanted_bin [lindex $arguments [incr i]]
            if {![string is integer -strict $wanted_bin] || $wanted_bin < 1} {
                error "--bin needs a positive bin number"
            }
        } else {
            lappend paths $argument
        }
    }
    if {[llength $paths] != 1} {
        error "usage: spectrum.tcl LOG|--bench \[--bin K\]"
    }

    set path [codelog::log_path [lindex $paths 0]]
    set rows [codelog::load $path]

    # Require consecutive steps, since the DFT assumes uniform sampling
    set first [lindex $rows 0 0]
    set samples {}
    foreach row $rows {
        if {[lindex $row 0] != $first + [llength $samples]} {
            error "$path: step [lindex $row 0] breaks the sequence of steps"
        }
        lappend samples [lindex $row 2]
    }
    puts stderr "spectrum: [llength $samples] samples from $path"

    lassign [sndr $samples $wanted_bin] bin sndr_db
    puts "samples = [llength $samples]"
    puts "signal_bin = $bin"
    puts [format "sndr_db = %.3f" $sndr_db]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {spectrum::main $::argv} message]} {
        puts stderr "spectrum: error: $message"
        exit 1
    }
}
