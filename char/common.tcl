# Procedures shared by the characteriser and the Liberty and Verilog writers

set char_folder [file dirname [file normalize [info script]]]
source [file join $char_folder grid.tcl]
source [file join $char_folder cells.tcl]

namespace eval char {
    variable root [file dirname $::char_folder]
    variable limits [file join $root signoff scsparefab.limits.toml]
}

# Cells from the Makefile
proc char::listed_cells {} {
    if {![info exists ::env(CELLS)] || [llength $::env(CELLS)] == 0} {
        error "CELLS is not set; run through make"
    }
    foreach cell $::env(CELLS) {
        char::entry $cell
    }
    return $::env(CELLS)
}

proc char::entry {cell} {
    if {![dict exists $cells::entries $cell]} {
        error "$cell has no entry in char/cells.tcl"
    }
    return [dict get $cells::entries $cell]
}

# Pins of one direction or supply kind, in the entry's order
proc char::pins {cell args} {
    set found {}
    dict for {pin kind} [dict get [char::entry $cell] pins] {
        if {$kind in $args} {
            lappend found $pin
        }
    }
    return $found
}

proc char::function {cell output} {
    return [dict get [char::entry $cell] functions $output]
}

# Corners from the locked limits file
# Only the [[corner]] tables are read. A line in one of them that is not a
# plain key = "string" or key = number is an error, since it may be one we need.
proc char::corners {{path ""}} {
    if {$path eq ""} {
        set path $char::limits
    }
    if {![file readable $path]} {
        error "cannot read the corners in $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set corners [dict create]
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {^([^"#]*("[^"]*"[^"#]*)*)#.*$} $line {\1}]]
        if {$text eq ""} {
            continue
        }
        if {[string index $text 0] eq "\["} {
            if {$current ne ""} {
                set corners [char::add_corner $corners $current $path]
            }
            set current [expr {$text eq "\[\[corner\]\]" ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*"([^"]*)"$} $text -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?)$} \
                $text -> key value]} {
            dict set current $key $value
        } else {
            error "$path:$number: cannot read this line of a corner: $line"
        }
    }
    if {$current ne ""} {
        set corners [char::add_corner $corners $current $path]
    }
    return $corners
}

proc char::add_corner {corners corner path} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path:[dict get $corner line]: corner has no $key"
        }
    }
    set name [dict get $corner name]
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "$path: corner $name has an unknown process [dict get $corner process]"
    }
    foreach key {vdd temp} {
        if {![char::is_number [dict get $corner $key]]} {
            error "$path: corner $name has a $key that is no number"
        }
    }
    dict set corners $name [dict filter $corner key process vdd temp]
    return $corners
}

proc char::corner {name {path ""}} {
    set corners [char::corners $path]
    if {![dict exists $corners $name]} {
        error "corner $name is not in [expr {$path eq "" ? $char::limits : $path}]\
            (it has: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# Value of a Liberty function for pin values given as a dict
proc char::evaluate {function values} {
    set text [string map {"!" " ! " "&" " & " "|" " | " "^" " ^ " "(" " ( " ")" " ) "} $function]
    set words {}
    foreach word $text {
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
            if {![dict exists $values $word]} {
                error "function $function uses $word, which has no value"
            }
            set word [expr {[dict get $values $word] ? 1 : 0}]
        } elseif {$word ni {! & | ^ ( ) 0 1}} {
            error "cannot read function $function"
        }
        lappend words $word
    }
    return [expr {[expr [join $words " "]] ? 1 : 0}]
}

# Every input state, in binary order with the first pin as the highest bit
proc char::states {pins} {
    set states {}
    set count [llength $pins]
    for {set number 0} {$number < (1 << $count)} {incr number} {
        set state [dict create]
        for {set index 0} {$index < $count} {incr index} {
            dict set state [lindex $pins $index] [expr {($number >> ($count - 1 - $index)) & 1}]
        }
        lappend states $state
    }
    return $states
}

# Liberty when string of a state, as "!A&B"
proc char::when {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Every input edge that moves the output, with its side state
# Each case is a dict: pin, edge (of the input), side, output and out (its edge).
proc char::cases {cell} {
    set outputs [char::pins $cell output]
    if {[llength $outputs] != 1} {
        error "$cell: logic cells with [llength $outputs] outputs are not supported"
    }
    set output [lindex $outputs 0]
    set function [char::function $cell $output]
    set inputs [char::pins $cell input]
    set cases {}
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        foreach side [char::states $others] {
            set low [char::evaluate $function [dict merge $side [list $pin 0]]]
            set high [char::evaluate $function [dict merge $side [list $pin 1]]]
            if {$low == $high} {
                continue
            }
            foreach edge {rise fall} {
                set after [expr {$edge eq "rise" ? $high : $low}]
                lappend cases [dict create pin $pin edge $edge side $side output $output \
                    out [expr {$after ? "rise" : "fall"}]]
            }
        }
    }
    return $cases
}

# Timing sense of an input from its cases
proc char::sense {cases pin} {
    set senses {}
    foreach case $cases {
        if {[dict get $case pin] ne $pin} {
            continue
        }
        set same [expr {[dict get $case edge] eq [dict get $case out]}]
        lappend senses [expr {$same ? "positive_unate" : "negative_unate"}]
    }
    set senses [lsort -unique $senses]
    if {[llength $senses] == 0} {
        error "$pin has no arc"
    }
    return [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
}

# Per table point, the figures of the side state with the longest delay
# Each measured entry is a list {delay transition energy}, and each case
# gives one list of entries over the same points. Ties keep the earlier case.
proc char::slowest {measured} {
    if {[llength $measured] == 0} {
        error "no side state to pick from"
    }
    set count [llength [lindex $measured 0]]
    set picked {}
    for {set point 0} {$point < $count} {incr point} {
        set best ""
        foreach entries $measured {
            if {[llength $entries] != $count} {
                error "side states have tables of different sizes"
            }
            set entry [lindex $entries $point]
            if {[llength $entry] != 3} {
                error "entry $point is not a delay, transition and energy: $entry"
            }
            foreach value $entry {
                if {![char::is_number $value]} {
                    error "entry $point holds a value that is no number: $entry"
                }
            }
            if {$best eq "" || [lindex $entry 0] > [lindex $best 0]} {
                set best $entry
            }
        }
        lappend picked $best
    }
    return $picked
}

# Ports of the cell's subcircuit in an extracted netlist
proc char::netlist_ports {path cell} {
    if {![file exists $path]} {
        error "$cell: no netlist at $path; run signoff extract first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set ports ""
    set ended 0
    set devices 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$ports ne ""} {
                error "$cell: $path holds more than one subcircuit"
            }
            if {[lindex $words 1] ne $cell} {
                error "$cell: $path holds subcircuit [lindex $words 1], not $cell"
            }
            set ports [lrange $words 2 end]
            if {[llength $ports] == 0} {
                error "$cell: $path: subcircuit $cell has no ports"
            }
        } elseif {$first eq ".ends"} {
            set ended 1
        } elseif {[string match x* $first] && $ports ne "" && !$ended} {
            incr devices
        }
    }
    if {$ports eq ""} {
        error "$cell: $path has no .subckt line for $cell"
    }
    if {!$ended} {
        error "$cell: $path has no .ends line"
    }
    set wanted [lsort [dict keys [dict get [char::entry $cell] pins]]]
    if {[lsort $ports] ne $wanted} {
        error "$cell: $path has ports {$ports}, but char/cells.tcl gives {$wanted}"
    }
    if {[dict get [char::entry $cell] kind] ne "none" && $devices == 0} {
        error "$cell: $path has no devices"
    }
    return $ports
}

# Runs ngspice and returns its log, failing on any error it printed
# ngspice runs in the deck's folder, where any side file it writes belongs
proc char::simulate {deck log} {
    set deck [file normalize $deck]
    set log [file normalize $log]
    set here [pwd]
    cd [file dirname $deck]
    try {
        set code [catch {exec ngspice -b $deck > $log 2>@1} message]
    } finally {
        cd $here
    }
    set text [expr {[file exists $log] ? [char::read_file $log] : ""}]
    set problems {}
    foreach line [split $text \n] {
        # The kit's n-well and n+ diode cards set IKR to 0, so ngspice turns
        # off high injection, which a reverse-biased junction never reaches.
        if {[regexp {^Warning: (sky130_fd_pr__model__parasitic__diode_ps2nw|\S+:ndiode): IKR too small - model effect disabled!$} $line]} {
            continue
        }
        if {[regexp -nocase {error|fatal|failed|abort|too small|singular|cannot|not found|no such|unknown} $line]} {
            lappend problems [string trim $line]
        }
    }
    set stop [lsearch -inline -glob $problems "measurement failed in case *"]
    if {$stop ne ""} {
        error "ngspice failed on $deck: $stop (log: $log)"
    }
    if {[llength $problems] > 0} {
        error "ngspice failed on $deck: [join [lrange $problems 0 4] {; }] (log: $log)"
    }
    if {$code != 0} {
        error "ngspice failed on $deck: $message (log: $log)"
    }
    if {![regexp -line {^deck done$} $text]} {
        error "ngspice stopped before the end of $deck (log: $log)"
    }
    return $text
}

# Cell area in um2 from the LEF SIZE line
proc char::lef_area {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$path has no SIZE line"
    }
    return [expr {$width * $height}]
}

# A plain decimal number; Tcl's own test also takes NaN and Inf
proc char::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc char::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Words of a table's line, which must have COUNT of them
proc char::fields {path number line count} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != $count} {
        error "$path:$number: cannot read this line: $line"
    }
    return $words
}

proc char::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

# Liberty reader
# Returns the library as a group {type arguments body}, where body holds
# {attribute NAME VALUE}, {complex NAME ARGUMENTS} and {group TYPE ARGUMENTS BODY}.
proc char::read_liberty {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set text [char::read_file $path]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[A-Za-z0-9_.+\-!&|^*']+|[(){}:;,]} $text]
    set position 0
    set items [char::liberty_items $tokens position $path]
    if {$position != [llength $tokens] || [llength $items] != 1
            || [lindex $items 0 0] ne "group"} {
        error "$path: not one library group"
    }
    return [lrange [lindex $items 0] 1 end]
}

proc char::liberty_items {tokens positionName path} {
    upvar 1 $positionName position
    set items {}
    while {$position < [llength $tokens]} {
        set name [lindex $tokens $position]
        if {$name eq "\}"} {
            return $items
        }
        set next [lindex $tokens [expr {$position + 1}]]
        if {$next eq ":"} {
            set value [lindex $tokens [expr {$position + 2}]]
            if {[lindex $tokens [expr {$position + 3}]] ne ";"} {
                error "$path: no ';' after $name : $value"
            }
            lappend items [list attribute $name [string trim $value \"]]
            incr position 4
        } elseif {$next eq "("} {
            set arguments {}
            set position [expr {$position + 2}]
            while {[lindex $tokens $position] ne ")"} {
                if {$position >= [llength $tokens]} {
                    error "$path: unclosed ( after $name"
                }
                set token [lindex $tokens $position]
                if {$token ne ","} {
                    lappend arguments [string trim $token \"]
                }
                incr position
            }
            incr position
            set after [lindex $tokens $position]
            if {$after eq ";"} {
                lappend items [list complex $name $arguments]
                incr position
            } elseif {$after eq "\{"} {
                incr position
                set body [char::liberty_items $tokens position $path]
                if {[lindex $tokens $position] ne "\}"} {
                    error "$path: unclosed group $name ($arguments)"
                }
                incr position
                lappend items [list group $name $arguments $body]
            } else {
                error "$path: unexpected '$after' after $name ($arguments)"
            }
        } else {
            error "$path: cannot read '$name $next'"
        }
    }
    return $items
}

# Groups of one type in a body, as {arguments body} pairs
proc char::liberty_groups {body type} {
    set found {}
    foreach item $body {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $type} {
            lappend found [lindex $item 2] [lindex $item 3]
        }
    }
    return $found
}

proc char::liberty_attribute {body name} {
    foreach item $body {
        if {[lindex $item 0] eq "attribute" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    return ""
}

# Index and values of a table group, as {index_1 index_2 rows}
# Body of one cell group of a library body
proc char::liberty_cell {library cell} {
    foreach {arguments body} [char::liberty_groups $library cell] {
        if {[lindex $arguments 0] eq $cell} {
            return $body
        }
    }
    error "$cell is not in the Liberty"
}

proc char::liberty_table {body where} {
    set table [dict create]
    foreach item $body {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] in {index_1 index_2 values}} {
            set numbers {}
            foreach argument [lindex $item 2] {
                foreach word [split $argument ","] {
                    set word [string trim $word]
                    if {![char::is_number $word]} {
                        error "$where: '$word' in [lindex $item 1] is no number"
                    }
                    lappend numbers $word
                }
            }
            dict set table [lindex $item 1] $numbers
        }
    }
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            error "$where: table has no $key"
        }
    }
    set rows [llength [dict get $table index_1]]
    set columns [llength [dict get $table index_2]]
    if {[llength [dict get $table values]] != $rows * $columns} {
        error "$where: [llength [dict get $table values]] values for a $rows x $columns table"
    }
    return $table
}

# Bilinear interpolation, refused outside the index range
proc char::interpolate {table slew load where} {
    set first [dict get $table index_1]
    set second [dict get $table index_2]
    foreach {value index name} [list $slew $first slew $load $second load] {
        if {$value < [lindex $index 0] || $value > [lindex $index end]} {
            error "$where: $name $value is outside the table's range\
                [lindex $index 0] to [lindex $index end]"
        }
    }
    set row [char::bracket $first $slew]
    set column [char::bracket $second $load]
    set x0 [lindex $first $row]
    set x1 [lindex $first [expr {$row + 1}]]
    set y0 [lindex $second $column]
    set y1 [lindex $second [expr {$column + 1}]]
    set u [expr {($slew - $x0) / double($x1 - $x0)}]
    set v [expr {($load - $y0) / double($y1 - $y0)}]
    set columns [llength $second]
    set values [dict get $table values]
    set v00 [lindex $values [expr {$row * $columns + $column}]]
    set v01 [lindex $values [expr {$row * $columns + $column + 1}]]
    set v10 [lindex $values [expr {($row + 1) * $columns + $column}]]
    set v11 [lindex $values [expr {($row + 1) * $columns + $column + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01
        + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}

# Lower index of the interval that holds the value
proc char::bracket {index value} {
    set last [expr {[llength $index] - 2}]
    if {$last < 0} {
        error "an index needs two values"
    }
    for {set position 0} {$position < $last} {incr position} {
        if {$value <= [lindex $index [expr {$position + 1}]]} {
            return $position
        }
    }
    return $last
}

# Options with a value each, given as a dict of defaults, and the
# positional arguments. An unknown option is an error.
proc char::options {arguments options usage} {
    set positional {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        if {[dict exists $options $word]} {
            if {$index + 1 >= [llength $arguments]} {
                error "$word needs a value; $usage"
            }
            dict set options $word [lindex $arguments [incr index]]
        } elseif {[string match --* $word]} {
            error "unknown option $word; $usage"
        } else {
            lappend positional $word
        }
    }
    return [list $options $positional]
}

# As char::options, with an exact count of positional arguments
proc char::arguments {arguments options count usage} {
    lassign [char::options $arguments $options $usage] options positional
    if {[llength $positional] != $count} {
        error $usage
    }
    return [list $options $positional]
}
