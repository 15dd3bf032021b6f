#!/usr/bin/env tclsh
# Coulisse SNDR from a code log

package require math::fourier
source [file join [file dirname [file normalize [info script]]] code_reader.tcl]

namespace eval spectrum {
    variable minimum_samples 16
    variable peak_margin_db 10.0
    variable leakage_margin_db 20.0
    variable fit_iterations 20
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

# Solve the square system A x = b by Gaussian elimination with partial pivoting
proc spectrum::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "the sine fit is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Fit A cos(w n) + B sin(w n) + C to the samples, w starting at the signal bin
# Each pass solves for A, B, C and a step in w from the linearised sine.
proc spectrum::sine_fit {samples bin} {
    variable fit_iterations
    set count [llength $samples]
    set pi [expr {acos(-1.0)}]
    set frequency [expr {2.0 * $pi * $bin / $count}]
    set a 0.0
    set b 0.0
    for {set pass 0} {$pass < $fit_iterations} {incr pass} {
        set normal [lrepeat 4 [lrepeat 4 0.0]]
        set right [lrepeat 4 0.0]
        set n 0
        foreach sample $samples {
            set phase [expr {$frequency * $n}]
            set row [list [expr {cos($phase)}] [expr {sin($phase)}] 1.0 \
                [expr {$n * (-$a * sin($phase) + $b * cos($phase))}]]
            for {set i 0} {$i < 4} {incr i} {
                for {set j 0} {$j < 4} {incr j} {
                    lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
                }
                lset right $i [expr {[lindex $right $i] + [lindex $row $i] * $sample}]
            }
            incr n
        }

        # The first pass holds w, since A and B are not known yet
        if {$pass == 0} {
            set three [solve [lmap line [lrange $normal 0 2] {lrange $line 0 2}] [lrange $right 0 2]]
            lassign $three a b offset
            continue
        }
        lassign [solve $normal $right] a b offset step
        set frequency [expr {$frequency + $step}]
        if {abs($step) < 1e-12} {
            break
        }
    }

    # Refuse a fit that never settled or left its bin
    if {abs($step) >= 1e-9} {
        error "the sine fit did not converge in $fit_iterations passes"
    }
    if {abs($frequency - 2.0 * $pi * $bin / $count) > $pi / $count} {
        error "the sine fit moved more than half a bin from bin $bin"
    }
    return [list $a $b $offset $frequency]
}

# Count the samples that differ from an ideal 6-bit quantiser of the fitted sine
# The fit runs through the middle of each code, so the ideal code is the fit rounded.
proc spectrum::code_mismatches {samples bin} {
    lassign [sine_fit $samples $bin] a b offset frequency
    set mismatches 0
    set n 0
    foreach sample $samples {
        set fitted [expr {$a * cos($frequency * $n) + $b * sin($frequency * $n) + $offset}]
        set ideal [expr {min(max(int(floor($fitted + 0.5)), 0), 63)}]
        if {$sample != $ideal} {
            incr mismatches
        }
        incr n
    }
    return $mismatches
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
    set mismatches [code_mismatches $samples $bin]
    puts "samples = [llength $samples]"
    puts "signal_bin = $bin"
    puts [format "sndr_db = %.3f" $sndr_db]
    puts "code_mismatches = $mismatches"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {spectrum::main $::argv} message]} {
        puts stderr "spectrum: error: $message"
        exit 1
    }
}
