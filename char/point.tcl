# Figures of cells at one table point, for the library guide
# tclsh char/point.tcl LIBERTY SLEW_NS LOAD_PF CELL ...

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval point {}

proc point::number {body name where} {
    set value [char::liberty_attribute $body $name]
    if {![char::is_number $value]} {
        error "$where: $name is \"$value\", not a number"
    }
    return $value
}

# Leakage unit in pW
proc point::leakage_scale {library} {
    set unit [string trim [char::liberty_attribute $library leakage_power_unit] {"}]
    switch -- $unit {
        1nW {return 1000.0}
        1pW {return 1.0}
        default {error "leakage_power_unit \"$unit\" is not 1nW or 1pW"}
    }
}

# One row per timing arc: cell, input, delays and transitions in ps,
# input capacitance in fF, leakage in pW, area in um2
proc point::rows {library cell slew load} {
    set body [char::liberty_cell $library $cell]
    set area [point::number $body area $cell]
    set leakage [expr {[point::number $body cell_leakage_power $cell] * [point::leakage_scale $library]}]

    set capacitance [dict create]
    set arcs {}
    foreach {arguments pin} [char::liberty_groups $body pin] {
        set name [string trim [lindex $arguments 0] {"}]
        if {[char::liberty_attribute $pin direction] eq "input"} {
            dict set capacitance $name [point::number $pin capacitance "$cell/$name"]
        }
        foreach {-> timing} [char::liberty_groups $pin timing] {
            lappend arcs $name $timing
        }
    }

    set rows {}
    foreach {output timing} $arcs {
        set input [string trim [char::liberty_attribute $timing related_pin] {"}]
        if {![dict exists $capacitance $input]} {
            error "$cell: arc from $input, which is no input pin"
        }
        set row [list $cell $input]
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            set found [char::liberty_groups $timing $table]
            if {[llength $found] != 2} {
                error "$cell: $input to $output has no single $table table"
            }
            set where "$cell, $input to $output, $table"
            set value [char::interpolate [char::liberty_table [lindex $found 1] $where] $slew $load $where]
            lappend row [format %.1f [expr {$value * 1000}]]
        }
        lappend row [format %.2f [expr {[dict get $capacitance $input] * 1000}]] \
            [format %.2f $leakage] [format %.4f $area]
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$cell has no timing arc"
    }
    return $rows
}

proc point::main {arguments} {
    if {[llength $arguments] < 4} {
        error "usage: tclsh char/point.tcl LIBERTY SLEW_NS LOAD_PF CELL ..."
    }
    lassign $arguments path slew load
    foreach value [list $slew $load] {
        if {![char::is_number $value]} {
            error "\"$value\" is not a number"
        }
    }
    set library [char::read_liberty $path]
    set lines [list "cell input rise_ps fall_ps rise_transition_ps fall_transition_ps input_fF leakage_pW area_um2"]
    foreach cell [lrange $arguments 3 end] {
        foreach row [point::rows [lindex $library 2] $cell $slew $load] {
            lappend lines [join $row " "]
        }
    }
    puts [join $lines \n]
}

if {[info script] eq $::argv0} {
    if {[catch {point::main $::argv} message]} {
        puts stderr "point: $message"
        exit 1
    }
}
