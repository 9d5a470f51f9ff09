# Builds the 4 x 4 spare array: magic ... array.tcl OUTDIR TILE.mag CELL.mag ...
# Run it from a scratch folder, because Magic leaves its side files in the
# working directory.

set script [info script]
set written 0

# Array of tiles, in Magic units (0.005 um)
set array scsparefab__array_4x4
set rows 4
set columns 4
set tile_width 3772
set tile_height 544

# Rail half width, as in every cell
set rail 48

# Met2 straps over each tile's decap_4 (tile x 3404 to 3772)
# Each strap is 0.70 um wide and holds two via1 squares per rail of its net,
# 0.02 um inside the strap and 0.14 um apart.
set straps {VPWR {3424 3564} VGND {3612 3752}}
set via 52
set via_inset 4
set via_gap 28

# Port numbers in the schematic's order
set ports {VGND 1 VPWR 2}

# Rails of each net, as y of their centres, row 0 unflipped
proc rail_centres {net} {
    set centres {}
    for {set line 0} {$line <= $::rows} {incr line} {
        set y [expr {$line * $::tile_height}]
        if {($net eq "VGND") == ($line % 2 == 0)} {
            lappend centres $y
        }
    }
    return $centres
}

# Lines of a .mag file
proc mag_lines {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Transform of the one use of a cell in a .mag, as a b c d e f
proc use_transform {path cell} {
    set found {}
    set lines [mag_lines $path]
    foreach index [lsearch -all -regexp $lines "^use $cell\\s"] {
        set next [lindex $lines [expr {$index + 2}]]
        if {![regexp {^transform((?:\s+-?[0-9]+){6})$} $next -> values]} {
            error "[repository_path $path]: the use of $cell has no transform line"
        }
        lappend found $values
    }
    if {[llength $found] != 1} {
        error "[repository_path $path] holds [llength $found] uses of $cell, not one"
    }
    return [string trim [lindex $found 0]]
}

# Rectangle of a pin's label in a cell's .mag
proc label_box {path pin} {
    set found {}
    foreach line [mag_lines $path] {
        if {[regexp "^flabel locali \\S+ (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) .* $pin\$" $line -> x1 y1 x2 y2]} {
            lappend found [list $x1 $y1 $x2 $y2]
        }
    }
    if {[llength $found] != 1} {
        error "[repository_path $path] holds [llength $found] li1 labels $pin, not one"
    }
    return [lindex $found 0]
}

# A box through one transform, then another
proc place_box {box args} {
    lassign $box x1 y1 x2 y2
    foreach transform $args {
        lassign $transform a b c d e f
        set corners {}
        foreach {x y} [list $x1 $y1 $x2 $y2] {
            lappend corners [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}]
        }
        lassign $corners xa ya xb yb
        set x1 [expr {min($xa, $xb)}]
        set x2 [expr {max($xa, $xb)}]
        set y1 [expr {min($ya, $yb)}]
        set y2 [expr {max($ya, $yb)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Magic exits 0 after a Tcl error, so every error ends here with exit 1
set status [catch {
    source [file join [file dirname [file normalize $script]] magic_common.tcl]

    set arguments [script_arguments $script]
    if {[llength $arguments] < 3} {
        error "usage: magic ... array.tcl OUTDIR TILE.mag CELL.mag ..."
    }
    set outdir [file normalize [lindex $arguments 0]]
    set tile_mag [lindex $arguments 1]
    set mags [lrange $arguments 2 end]
    file mkdir $outdir

    # Cells first, so that the tile places these and not empty stand-ins
    foreach mag $mags {
        load_cell $mag
    }
    set tile [load_cell $tile_mag]
    if {[property FIXED_BBOX] ne [list 0 0 $tile_width $tile_height]} {
        error "$tile: FIXED_BBOX is [property FIXED_BBOX], not 0 0 $tile_width $tile_height"
    }
    select top cell
    select area
    set children [lsort -unique [lmap use [lindex [what -list] 2] {lindex $use 1}]]
    select clear
    foreach child $children {
        if {$child ni [lmap mag $mags {file rootname [file tail $mag]}]} {
            error "$tile: its cell $child is not among the cells given"
        }
    }

    # Output label of each spare gate, in the tile
    # Every spare output gets a label in the top cell with its schematic
    # name (Xr0c0_inv_y for Xr0c0/inv_y). The 16 tiles are alike, so LVS
    # cannot tell their inner nets apart, and sign-off then names a net only
    # from a label. The array bench probes the outputs by these names.
    set spares_path [file rootname $tile_mag].spares
    if {![file isfile $spares_path]} {
        error "$tile: [repository_path $spares_path] is missing"
    }
    set channel [open $spares_path r]
    set spares [join [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s*#}] \n]
    close $channel
    if {[catch {dict size $spares}] || [dict size $spares] == 0} {
        error "$tile: [repository_path $spares_path] is not a dict of spare gates"
    }
    set outputs {}
    dict for {spare facts} $spares {
        foreach key {cell output} {
            if {![dict exists $facts $key]} {
                error "$tile: spare $spare has no $key in [repository_path $spares_path]"
            }
        }
        set cell [dict get $facts cell]
        lassign [dict get $facts output] pin net
        set cell_mag [lsearch -inline -glob $mags */$cell.mag]
        if {$cell_mag eq ""} {
            error "$tile: spare $spare is a $cell, which is not among the cells given"
        }
        set box [place_box [label_box $cell_mag $pin] [use_transform $tile_mag $cell]]
        lappend outputs $net $box
    }

    if {$array in [cellname list allcells]} {
        error "a cell named $array is already loaded"
    }
    load $array
    if {[cellname list window] ne $array} {
        error "Magic shows [cellname list window], not $array"
    }

    # Coordinates below are in the cells' own units (0.005 um), not lambda
    snap internal

    # Tiles, with rows 1 and 3 flipped about x so that rows share rails
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $tile_width}]
            set y [expr {$row * $tile_height}]
            if {$row % 2 == 0} {
                getcell $tile child 0 0 parent $x $y
                set transform [list 1 0 $x 0 1 $y]
            } else {
                getcell $tile v child 0 $tile_height parent $x $y
                set transform [list 1 0 $x 0 -1 [expr {$y + $tile_height}]]
            }
            identify r${row}c$column
            select clear

            foreach {net box} $outputs {
                box values {*}[place_box $box $transform]
                label Xr${row}c${column}_$net FreeSans 100 0 0 0 c locali
            }
        }
    }

    # Straps and their vias
    set top [expr {$rows * $tile_height + $rail}]
    for {set column 0} {$column < $columns} {incr column} {
        set offset [expr {$column * $tile_width}]
        dict for {net span} $straps {
            lassign $span left right
            set left [expr {$offset + $left}]
            set right [expr {$offset + $right}]
            box values $left -$rail $right $top
            paint metal2
            set via_left [expr {$left + $via_inset}]
            set second_left [expr {$via_left + $via + $via_gap}]
            if {$second_left + $via + $via_inset != $right} {
                error "the $net strap is not two vias wide"
            }
            foreach centre [rail_centres $net] {
                set bottom [expr {$centre - $via / 2}]
                foreach x [list $via_left $second_left] {
                    box values $x $bottom [expr {$x + $via}] [expr {$bottom + $via}]
                    paint via1
                }
            }
            box values $left [expr {$top - 2 * $rail}] $right $top
            label $net FreeSans 200 0 0 0 c metal2
            port make [dict get $ports $net]
            if {$net eq "VPWR"} {
                port use power
            } else {
                port use ground
            }
            port class bidirectional
        }
    }

    # The half rails of the outer rows are inside the block
    property FIXED_BBOX [list 0 -$rail [expr {$columns * $tile_width}] $top]
    property LEFclass BLOCK

    select top cell
    select area
    set placed [lindex [what -list] 2]
    select clear
    foreach use $placed {
        lassign $use name master
        if {$master ne $tile} {
            error "instance $name is a $master, not $tile"
        }
    }
    if {[llength $placed] != $rows * $columns} {
        error "Magic placed [llength $placed] tiles, not [expr {$rows * $columns}]"
    }

    # Files
    set mag [file join $outdir $array.mag]
    set gds [file join $outdir $array.gds]
    set lef [file join $outdir $array.lef]
    file delete $mag $gds $lef

    write_block_gds $gds
    incr written

    write_lef $lef "# Generated by scripts/array.tcl from [repository_path $tile_mag]; do not edit"
    incr written

    # Saved last, because Magic renames the cell after the path it is saved to
    save $mag
    if {![file isfile $mag]} {
        error "Magic wrote no layout to [repository_path $mag]"
    }
    drop_use_folders $mag

    # Magic drops a label that it dislikes with only a message
    set labels [llength [lsearch -all [mag_lines $mag] "flabel locali *"]]
    set wanted [expr {[llength $placed] * [llength $outputs] / 2}]
    if {$labels != $wanted} {
        error "[repository_path $mag] holds $labels output labels, not $wanted"
    }
    incr written

    puts "array: $array: [llength $placed] tiles, $columns straps per net, wrote\
        [repository_path $mag], [repository_path $gds], [repository_path $lef]"
} message]

if {$status} {
    puts "array: error: $message"
}
puts "array: $written of 3 files written"
if {$status || $written != 3} {
    exit 1
}
exit 0
