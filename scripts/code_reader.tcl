#!/usr/bin/env tclsh
# Coulisse code log reader

namespace eval codelog {
    variable bit_columns {code5 code4 code3 code2 code1 code0}
}

# Read a code log into {step input_lsb code} rows, sorted by step
proc codelog::load {path} {
    if {![file isfile $path]} {
        error "no code log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set columns {}
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }

        # Take the column names from the header
        if {[regexp {^#\s*columns:(.*)$} $line -> names]} {
            if {[llength $columns]} {
                error "$path:$line_number: second columns header"
            }
            set columns [parse_header $path $line_number $names]
            continue
        }
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {![llength $columns]} {
            error "$path:$line_number: data before the columns header"
        }

        lappend rows [parse_row $path $line_number $columns $line]
    }

    if {![llength $columns]} {
        error "$path: no columns header"
    }
    if {![llength $rows]} {
        error "$path: no data rows"
    }

    # Refuse a step given twice
    set rows [lsort -integer -index 0 $rows]
    set previous ""
    foreach row $rows {
        if {[lindex $row 0] eq $previous} {
            error "$path: step $previous appears twice"
        }
        set previous [lindex $row 0]
    }
    return $rows
}

proc codelog::parse_header {path line_number names} {
    variable bit_columns

    set columns [regexp -all -inline {\S+} $names]
    foreach name $columns {
        if {$name ni [list step input_lsb {*}$bit_columns]} {
            error "$path:$line_number: unknown column $name"
        }
        if {[llength [lsearch -all -exact $columns $name]] > 1} {
            error "$path:$line_number: column $name listed twice"
        }
    }
    foreach name [list step input_lsb {*}$bit_columns] {
        if {$name ni $columns} {
            error "$path:$line_number: header has no $name column"
        }
    }
    return $columns
}

proc codelog::parse_row {path line_number columns line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $columns]} {
        error "$path:$line_number: expected [llength $columns] fields, found [llength $fields]: $line"
    }

    set code 0
    foreach name $columns value $fields {
        switch -glob -- $name {
            step {
                if {![string is integer -strict $value]} {
                    error "$path:$line_number: step is not an integer: $value"
                }
                set step [expr {int($value)}]
            }
            input_lsb {
                if {![string is double -strict $value] || [catch {expr {double($value)}} input]} {
                    error "$path:$line_number: input_lsb is not a number: $value"
                }
                if {$input != $input || abs($input) > 1e6} {
                    error "$path:$line_number: input_lsb is out of range: $value"
                }
            }
            code? {
                if {$value ne "0" && $value ne "1"} {
                    error "$path:$line_number: $name is not 0 or 1: $value"
                }
                set code [expr {$code | ($value << [string index $name 4])}]
            }
        }
    }
    return [list $step $input $code]
}

proc codelog::ideal_code {input_lsb} {
    set code [expr {int(floor($input_lsb)) + 32}]
    return [expr {min(max($code, 0), 63)}]
}

proc codelog::missing_codes {rows} {
    set seen [lrepeat 64 0]
    foreach row $rows {
        lset seen [lindex $row 2] 1
    }
    return [expr {64 - [::tcl::mathop::+ {*}$seen]}]
}

proc codelog::max_code_error {rows} {
    set worst 0
    foreach row $rows {
        lassign $row step input code
        set worst [expr {max($worst, abs($code - [ideal_code $input]))}]
    }
    return $worst
}

# Pair the codes of two logs over the steps they share
proc codelog::shared_codes {rows other_rows} {
    foreach row $other_rows {
        set other([lindex $row 0]) [lindex $row 2]
    }
    set pairs {}
    foreach row $rows {
        lassign $row step input code
        if {[info exists other($step)]} {
            lappend pairs [list $code $other($step)]
        }
    }
    if {[llength $pairs] == 0} {
        error "the two logs share no step"
    }
    return $pairs
}

# Compare two logs over the steps they share
proc codelog::max_code_difference {rows other_rows} {
    set pairs [shared_codes $rows $other_rows]
    set worst 0
    foreach pair $pairs {
        lassign $pair code other
        set worst [expr {max($worst, abs($code - $other))}]
    }
    return [list $worst [llength $pairs]]
}

# Count the shared steps whose codes differ
proc codelog::code_mismatches {rows other_rows} {
    set mismatches 0
    foreach pair [shared_codes $rows $other_rows] {
        lassign $pair code other
        if {$code != $other} {
            incr mismatches
        }
    }
    return $mismatches
}

# Resolve LOG or --bench into a path
proc codelog::log_path {argument} {
    if {$argument ne "--bench"} {
        return $argument
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "--bench needs SIGNOFF_DIR"
    }
    return [file join $::env(SIGNOFF_DIR) codes.log]
}

proc codelog::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: code_reader.tcl LOG|--bench \[OTHER_LOG\]"
    }

    # Read everything before printing, so a bad log leaves no figure behind
    set path [log_path [lindex $arguments 0]]
    set rows [load $path]
    puts stderr "code_reader: [llength $rows] steps from $path"
    if {[llength $arguments] == 2} {
        set other_path [lindex $arguments 1]
        set other_rows [load $other_path]
        lassign [max_code_difference $rows $other_rows] difference common
        set mismatches [code_mismatches $rows $other_rows]
        puts stderr "code_reader: $common steps shared with $other_path"
        if {$common != [llength $rows] || $common != [llength $other_rows]} {
            puts stderr "code_reader: note that the logs have [llength $rows] and [llength $other_rows] steps"
        }
    }

    puts "missing_codes = [missing_codes $rows]"
    puts "max_code_error_lsb = [max_code_error $rows]"
    if {[info exists difference]} {
        puts "model_code_diff_lsb = $difference"
        puts "code_mismatches = $mismatches"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {codelog::main $::argv} message]} {
        puts stderr "code_reader: error: $message"
        exit 1
    }
}
