#!/usr/bin/env tclsh
# Coulisse coarse-to-main skew from a fast-ramp log

namespace eval skew {
    variable minimum_rows 5
}

# Read the slope and the rows: conversion, delta in ns, c4, level and residue in LSB
proc skew::load {path} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set slope ""
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^slope_lsb_per_ns = (\S+)$} $line -> value]} {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: bad slope '$value'"
            }
            set slope $value
        } elseif {[string match "row *" $line]} {
            set fields [lrange [split [string trim $line] " "] 1 end]
            if {[llength $fields] != 5} {
                error "$path: row with [llength $fields] fields: $line"
            }
            lassign $fields conversion delta c4 level residue
            foreach value [list $delta $level $residue] {
                if {![string is double -strict $value]} {
                    error "$path: not a number in row: $line"
                }
            }
            if {$c4 ni {0 1}} {
                error "$path: c4 is '$c4', not 0 or 1: $line"
            }
            lappend rows [list $delta $c4 $level $residue]
        }
    }
    if {$slope eq ""} {
        error "$path: no slope_lsb_per_ns line"
    }
    return [list $slope $rows]
}

# Return the coarse and main-path instants, the rows out of order and the held slope ratio
proc skew::instants {slope rows} {
    variable minimum_rows
    if {[llength $rows] < $minimum_rows} {
        error "only [llength $rows] rows, at least $minimum_rows are needed"
    }
    set rows [lsort -real -index 0 $rows]

    # Main path: where a straight line through the held inputs crosses zero
    # A fit instead of the nominal slope keeps a residue gain error out of the instant.
    set count [llength $rows]
    set sum_delta 0.0
    set sum_held 0.0
    foreach row $rows {
        lassign $row delta c4 level residue
        set sum_delta [expr {$sum_delta + $delta}]
        set sum_held [expr {$sum_held + $residue + $level}]
    }
    set mean_delta [expr {$sum_delta / $count}]
    set mean_held [expr {$sum_held / $count}]
    set covariance 0.0
    set variance 0.0
    foreach row $rows {
        lassign $row delta c4 level residue
        set covariance [expr {$covariance + ($delta - $mean_delta) * ($residue + $level - $mean_held)}]
        set variance [expr {$variance + ($delta - $mean_delta) ** 2}]
    }
    if {$variance == 0.0 || $covariance >= 0.0} {
        error "the held inputs do not fall as the ramp is delayed"
    }
    set fitted_slope [expr {-$covariance / $variance}]
    set main [expr {$mean_delta + $mean_held / $fitted_slope}]
    set gain_ratio [expr {$fitted_slope / $slope}]

    # Coarse: c4 reads one while the ramp crosses after its instant, zero after that
    set first_zero -1
    for {set i 0} {$i < [llength $rows]} {incr i} {
        if {[lindex $rows $i 1] == 0} {
            set first_zero $i
            break
        }
    }
    if {$first_zero < 0} {
        error "c4 never reads zero over the sweep"
    }
    if {$first_zero == 0} {
        error "c4 reads zero at the smallest delta, so its flip is not inside the sweep"
    }
    set out_of_order 0
    foreach row [lrange $rows $first_zero end] {
        if {[lindex $row 1] == 1} {
            incr out_of_order
        }
    }
    set coarse [expr {([lindex $rows $first_zero-1 0] + [lindex $rows $first_zero 0]) / 2.0}]
    return [list $coarse $main $out_of_order $gain_ratio]
}

proc skew::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: skew.tcl LOG"
    }
    lassign [load [lindex $arguments 0]] slope rows
    puts stderr "skew: [llength $rows] conversions from [lindex $arguments 0]"
    lassign [instants $slope $rows] coarse main out_of_order gain_ratio
    puts [format "coarse_instant_ns = %.3f" $coarse]
    puts [format "main_instant_ns = %.3f" $main]
    puts "out_of_order = $out_of_order"
    puts [format "held_slope_ratio = %.3f" $gain_ratio]
    puts [format "skew_ns = %.3f" [expr {$coarse - $main}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {skew::main $::argv} message]} {
        puts stderr "skew: error: $message"
        exit 1
    }
}
