# ECO lists and the names they give, for eco.tcl and the Makefile
# tclsh scripts/eco_list.tcl ROW COLUMN GATE ...   prints the array copy, then each tile copy

namespace eval eco_list {
    variable rows 4
    variable columns 4
    variable tile scsparefab__tile
    variable array scsparefab__array_4x4
}

# Position and gate triples, as a dict of rRcC -> sorted gates
# Positions come in row order, then column order, so one set of spares
# always gives one name whatever order it was written in.
proc eco_list::requests {words} {
    variable rows
    variable columns

    if {[llength $words] == 0} {
        error "no spare gate given; the list is ROW COLUMN GATE ..."
    }
    if {[llength $words] % 3 != 0} {
        error "the list has [llength $words] words, not a whole number of ROW COLUMN GATE triples"
    }

    set found {}
    foreach {row column gate} $words {
        foreach {name value limit} [list row $row $rows column $column $columns] {
            if {![regexp {^-?[0-9]+$} $value]} {
                error "$name \"$value\" is not a whole number"
            }
            if {[scan $value %d] < 0 || [scan $value %d] >= $limit} {
                error "$name $value is outside the $rows x $columns array (0 to [expr {$limit - 1}])"
            }
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $gate]} {
            error "gate \"$gate\" is not a cell name"
        }
        scan $row %d row
        scan $column %d column
        set key [list $row $column]
        if {[dict exists $found $key] && $gate in [dict get $found $key]} {
            error "$gate at row $row column $column is given twice"
        }
        dict lappend found $key $gate
    }

    set ordered {}
    foreach key [lsort -index 0 -integer [lsort -index 1 -integer [dict keys $found]]] {
        lassign $key row column
        dict set ordered r${row}c$column [lsort [dict get $found $key]]
    }
    return $ordered
}

proc eco_list::tile_copy {position gates} {
    variable tile
    return ${tile}_eco_[join [concat $position $gates] _]
}

proc eco_list::array_copy {requests} {
    variable array
    set parts {}
    dict for {position gates} $requests {
        lappend parts $position {*}$gates
    }
    return ${array}_eco_[join $parts _]
}

# Pin of a freed gate, as it appears in every view
proc eco_list::pin {position gate pin} {
    return ${position}_${gate}_$pin
}

# Names for make
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {eco_list::requests $argv} requests]} {
        puts stderr "eco: error: $requests"
        exit 1
    }
    set names [list [eco_list::array_copy $requests]]
    dict for {position gates} $requests {
        lappend names [eco_list::tile_copy $position $gates]
    }
    puts [join $names]
}
