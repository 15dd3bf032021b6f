# Deck copies and ngspice runs

namespace eval deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Read a file whole
proc deck::slurp {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc deck::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copy a deck's body into FOLDER as an include file
# The title line and .end are dropped. The deck's own includes of the top levels are
# copied beside it with $ROOT resolved, as the sign-off command does for a deck; a top
# level named in SKIP is left to the caller. Bench includes and $ROOT elsewhere resolve to
# the project's root.
proc deck::body {deck folder {name body.sp} {skip {}}} {
    variable root
    set lines [split [slurp $deck] \n]
    set first [string trim [lindex $lines 0]]
    if {$first ne "" && ![string match {[*.]*} $first]} {
        set lines [lrange $lines 1 end]
    }

    set body {}
    foreach line $lines {
        if {[regexp {^\.include\s+netlist/(\S+)} $line -> top]} {
            if {$top in $skip} {
                continue
            }
            set text [string map [list {$ROOT} $root] [slurp [file join $root netlist $top]]]
            set target [file join $folder $top]
            spill $target $text
            set line ".include $target"
        } elseif {[regexp {^\.include\s+(benches/\S+)} $line -> path]} {
            set line ".include [file join $root $path]"
        } elseif {[string trim $line] eq ".end"} {
            continue
        }
        lappend body [string map [list {$ROOT} $root] $line]
    }

    set copy [file join $folder $name]
    spill $copy [join $body \n]\n
    return $copy
}

# Replace one line of a body, which must be there exactly once
proc deck::replace_line {path old new} {
    set lines [split [slurp $path] \n]
    set hits [lsearch -all -exact $lines $old]
    if {[llength $hits] != 1} {
        error "$path: expected one line '$old', found [llength $hits]"
    }
    spill $path [join [lreplace $lines [lindex $hits 0] [lindex $hits 0] $new] \n]
}

# Write a run deck of title, include files and body
proc deck::wrapper {folder title includes} {
    set lines [list $title]
    foreach path $includes {
        lappend lines ".include $path"
    }
    lappend lines .end
    set path [file join $folder run.sp]
    spill $path [join $lines \n]\n
    return $path
}

# Start ngspice on FOLDER/run.sp, its output going to run.log
proc deck::start {folder} {
    set command [list sh -c "cd '$folder' && exec ngspice -b run.sp > run.log 2>&1"]
    return [open |$command r]
}

# Wait for a started run and return its figures as a dict
# An exit status, an ngspice error or a run that printed none of NAMES fails.
proc deck::finish {channel folder names} {
    set status [catch {close $channel} message]
    set log [slurp [file join $folder run.log]]
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    set errors [regexp -all -inline -line {^.*(Error|error:|failed|Timestep too small).*$} $log]
    if {[llength $errors]} {
        error "ngspice reported errors in $folder: [lindex $errors 0]"
    }
    return [figures $log $names $folder]
}

# Read the figures NAMES from a log's 'name = number' lines
proc deck::figures {log names where} {
    set result [dict create]
    foreach name $names {
        set hits [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $log]
        if {![llength $hits]} {
            error "$where printed no $name"
        }
        set value [lindex $hits end]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$where printed $name = $value, not a number"
        }
        dict set result $name $value
    }
    return $result
}

proc deck::run {folder names} {
    return [finish [start $folder] $folder $names]
}
