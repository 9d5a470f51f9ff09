# Tie level of each spare input: the leakage state with the least leakage
#   tclsh scripts/tie_level.tcl LIBERTY CELL ...

# Leakage states of one cell, as a list of {when value}
proc leakage_states {text cell} {
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "$cell: no such cell in the Liberty file"
    }
    set next [string first "cell (\"" $text [expr {$start + 1}]]
    if {$next < 0} {
        set next [string length $text]
    }
    set body [string range $text $start [expr {$next - 1}]]

    set states {}
    set pattern {leakage_power\s*\(\s*\)\s*\{([^\}]*)\}}
    foreach {whole group} [regexp -all -inline $pattern $body] {
        if {![regexp {when\s*:\s*"([^"]*)"\s*;} $group -> when]} {
            error "$cell: a leakage state has no when"
        }
        if {![regexp {value\s*:\s*([^;\s]+)\s*;} $group -> value]
                || ![string is double -strict $value]} {
            error "$cell: leakage state \"$when\" has no readable value"
        }
        lappend states [list $when $value]
    }
    if {[llength $states] == 0} {
        error "$cell: no leakage states"
    }
    return $states
}

# Levels of a when such as "!A&B", as a dict pin -> 0 or 1
proc state_levels {when} {
    set levels [dict create]
    foreach term [split $when &] {
        set term [string trim $term]
        if {[regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term -> inverted pin]} {
            if {[dict exists $levels $pin]} {
                error "when \"$when\" names $pin twice"
            }
            dict set levels $pin [expr {$inverted eq "!" ? 0 : 1}]
        } else {
            error "when \"$when\" is not a product of pins"
        }
    }
    return $levels
}

# The least state, which must be one of a full set and the only least one
proc least_state {states} {
    set pins {}
    foreach state $states {
        set levels [state_levels [lindex $state 0]]
        set names [lsort [dict keys $levels]]
        if {$pins eq {}} {
            set pins $names
        } elseif {$names ne $pins} {
            error "leakage states name different pins ([join $pins ,] and [join $names ,])"
        }
    }
    set expected [expr {1 << [llength $pins]}]
    if {[llength $states] != $expected} {
        error "[llength $states] leakage states for [llength $pins] inputs, expected $expected"
    }

    set sorted [lsort -real -index 1 $states]
    set least [lindex $sorted 0]
    set second [lindex $sorted 1]
    if {[lindex $least 1] == [lindex $second 1]} {
        error "two least leakage states, \"[lindex $least 0]\" and \"[lindex $second 0]\""
    }
    return [list [state_levels [lindex $least 0]] [lindex $least 1] [lindex $sorted end 1]]
}

proc read_liberty {path} {
    if {![file isfile $path]} {
        error "Liberty file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/tie_level.tcl LIBERTY CELL ..."
        exit 2
    }
    if {[catch {
        set text [read_liberty [lindex $argv 0]]
        foreach cell [lrange $argv 1 end] {
            lassign [least_state [leakage_states $text $cell]] levels least most
            set pins {}
            dict for {pin level} $levels {
                lappend pins $pin=$level
            }
            puts [format "tie_level: %s %s least %.6g most %.6g" $cell [join $pins " "] $least $most]
        }
    } message]} {
        puts "tie_level: error: $message"
        exit 1
    }
}
