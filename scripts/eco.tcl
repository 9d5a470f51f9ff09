# Frees one spare gate of one tile in the array, by metal alone:
# magic ... eco.tcl OUTDIR ARRAY.mag ARRAY.cdl ROW COLUMN GATE
# Run it from a scratch folder, because Magic leaves its side files in the
# working directory.

set script [info script]
set written 0

# Array shape and tile
set rows 4
set columns 4
set tile scsparefab__tile
set tile_size {0 0 3680 544}

# Pin stacks, by the mcon's centre in tile units (0.005 um)
# Each mcon sits on the gate's own pad or strip, clear of its licons where
# the pad has room. inv_2's A pad and aoi21_1's A1 and B1 pads are filled
# by two licons, so the mcon goes between them.
set pin_sites {
    inv_2   {A {456 232} Y {564 232}}
    nand2_1 {A {1304 357} B {1224 232} Y {1394 232}}
    aoi21_1 {A1 {2448 232} A2 {2325 304} B1 {2854 232} Y {2728 232}}
}

# Stack sizes as half widths, in tile units
# mcon 0.17 um. via1 is Magic's 0.26 um contact, whose 0.15 um cut has the
# kit's 0.055 um met1 and met2 enclosure built in. The pads are 0.34 x 0.28 um:
# around the mcon 0.085 and 0.055 um (met1.5 and met1.4 plus margin), around
# the cut 0.095 and 0.065 um (via.5a, via.4a, met2.5 and met2.4 plus 0.01 um),
# 0.0952 um2 against met1.6 (0.083) and met2.6 (0.0676).
set half_mcon 17
set half_via 26
set half_pad_x 34
set half_pad_y 28

# Linear part of Magic's orientations that a row array uses
set orientations {
    0    {1 0 0 1}
    180h {1 0 0 -1}
    v    {1 0 0 -1}
    180v {-1 0 0 1}
    h    {-1 0 0 1}
    180  {-1 0 0 -1}
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc require_file {path} {
    if {![file isfile $path]} {
        error "[repository_path $path] is missing"
    }
}

# Lines of one .SUBCKT block, with continuation lines joined
proc subckt_lines {text name path} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set start -1
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            set start $index
        } elseif {$start >= 0 && [string tolower [lindex $words 0]] eq ".ends"} {
            return [lrange $lines $start $index]
        }
        incr index
    }
    if {$start < 0} {
        error "[repository_path $path] has no .SUBCKT $name"
    }
    error "[repository_path $path]: .SUBCKT $name has no .ENDS"
}

# Ports of a subcircuit, from its .SUBCKT line
proc subckt_ports {block} {
    lrange [regexp -all -inline {\S+} [lindex $block 0]] 2 end
}

# Replaces one instance line of a block; the instance must be there once
proc replace_instance {block instance line path} {
    set found [lsearch -all -regexp $block "(?i)^[string map {. \\.} $instance]\\s"]
    if {[llength $found] != 1} {
        error "[repository_path $path]: [llength $found] instances named $instance, expected one"
    }
    lset block [lindex $found 0] $line
    return $block
}

# Magic exits 0 after a Tcl error, so every error ends here with exit 1
set status [catch {
    source [file join [file dirname [file normalize $script]] magic_common.tcl]

    set arguments [script_arguments $script]
    if {[llength $arguments] != 6} {
        error "usage: magic ... eco.tcl OUTDIR ARRAY.mag ARRAY.cdl ROW COLUMN GATE"
    }
    lassign $arguments outdir array_mag array_cdl row column gate
    set outdir [file normalize $outdir]

    # Spare gates of the tile
    set tile_mag [file join $repository_root tiles $tile.mag]
    set tile_cdl [file join $repository_root tiles $tile.cdl]
    set spares_path [file join $repository_root tiles $tile.spares]
    require_file $spares_path
    set spares {}
    foreach line [split [read_file $spares_path] \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            append spares $line \n
        }
    }
    if {[catch {dict size $spares}]} {
        error "[repository_path $spares_path] is not a Tcl dict"
    }

    # Arguments
    if {![dict exists $spares $gate]} {
        error "unknown gate \"$gate\"; the tile's spare gates are [join [dict keys $spares] {, }]"
    }
    if {![dict exists $pin_sites $gate]} {
        error "gate $gate has no pin sites in [repository_path $script]"
    }
    foreach {name value limit} [list row $row $rows column $column $columns] {
        if {![string is integer -strict $value]} {
            error "$name \"$value\" is not a whole number"
        }
        if {$value < 0 || $value >= $limit} {
            error "$name $value is outside the $rows x $columns array (0 to [expr {$limit - 1}])"
        }
    }
    foreach path [list $array_mag $array_cdl $tile_mag $tile_cdl] {
        require_file $path
    }

    set spare [dict get $spares $gate]
    foreach key {instance cell inputs output ties} {
        if {![dict exists $spare $key]} {
            error "[repository_path $spares_path]: $gate has no $key"
        }
    }
    set cell [dict get $spare cell]
    set inputs [dict get $spare inputs]
    lassign [dict get $spare output] output output_net
    set pins [concat [dict keys $inputs] $output]
    set sites [dict get $pin_sites $gate]
    if {[lsort [dict keys $sites]] ne [lsort $pins]} {
        error "gate $gate: pin sites [dict keys $sites] differ from its pins $pins"
    }

    set suffix eco_r${row}c$column
    set tile_copy ${tile}_$suffix
    file mkdir $outdir

    # Cells of the tile, then the tile
    foreach line [split [read_file $tile_mag] \n] {
        if {[regexp {^use\s+(\S+)} $line -> child]} {
            set mag [file join $repository_root cells $child $child.mag]
            if {$child ni [cellname list allcells]} {
                load_cell $mag
            }
        }
    }
    load_cell $tile_mag
    snap internal
    if {[property FIXED_BBOX] ne $tile_size} {
        error "$tile: FIXED_BBOX is [property FIXED_BBOX], not $tile_size"
    }

    # Tile copy with the gate's ties cut
    set copy_mag [file join $outdir $tile_copy.mag]
    file delete $copy_mag
    file copy $tile_mag $copy_mag
    load_cell $copy_mag
    foreach tie [dict get $spare ties] {
        box values {*}$tie
        erase locali
        erase labels
    }
    select top cell
    select area
    set left [lmap label [lindex [what -list] 1] {lindex $label 0}]
    select clear
    foreach net [lsort -unique [dict values $inputs]] {
        if {$net in $left} {
            error "$tile_copy: label $net is still there after the ties were cut"
        }
    }

    # Pin stacks and labels in the copy
    set pads {}
    foreach pin $pins {
        lassign [dict get $sites $pin] x y
        box values [expr {$x - $half_pad_x}] [expr {$y - $half_pad_y}] \
            [expr {$x + $half_pad_x}] [expr {$y + $half_pad_y}]
        dict set pads $pin [box values]
        paint metal1
        paint metal2
        box values [expr {$x - $half_mcon}] [expr {$y - $half_mcon}] \
            [expr {$x + $half_mcon}] [expr {$y + $half_mcon}]
        paint mcon
        box values [expr {$x - $half_via}] [expr {$y - $half_via}] \
            [expr {$x + $half_via}] [expr {$y + $half_via}]
        paint via1
    }
    set number [expr {[port last] + 1}]
    foreach pin $pins {
        box values {*}[dict get $pads $pin]
        label $pin FreeSans 200 0 0 0 c metal2
        port make $number
        port use signal
        port class [expr {$pin eq $output ? "output" : "input"}]
        incr number
    }
    # A path given to save would become the cell's name, so the copy is
    # saved where it was loaded from
    save
    drop_use_folders $copy_mag
    incr written

    # Array copy with the tile copy at the same place and orientation
    load_cell $array_mag
    set array [cellname list window]
    set array_copy ${array}_$suffix
    select top cell
    select area
    set uses [lindex [what -list] 2]
    select clear
    if {[llength $uses] != $rows * $columns} {
        error "$array has [llength $uses] instances, not [expr {$rows * $columns}]"
    }
    set placed {}
    foreach use $uses {
        lassign $use name master
        if {$master ne $tile} {
            error "$array: instance $name is a $master, not $tile"
        }
        select cell $name
        lappend placed [list $name {*}[instance list abutment] [instance orientation]]
        select clear
    }

    # Grid position from the placed boxes: rows from the bottom, columns from the left
    set bottoms [lsort -integer -unique [lmap item $placed {lindex $item 2}]]
    set lefts [lsort -integer -unique [lmap item $placed {lindex $item 1}]]
    if {[llength $bottoms] != $rows || [llength $lefts] != $columns} {
        error "$array: the tiles are not placed on a $rows x $columns grid"
    }
    set wanted [lsearch -all -inline -index 2 -integer \
        [lsearch -all -inline -index 1 -integer $placed [lindex $lefts $column]] \
        [lindex $bottoms $row]]
    if {[llength $wanted] != 1} {
        error "$array: [llength $wanted] tiles at row $row column $column"
    }
    lassign [lindex $wanted 0] use llx lly urx ury orientation
    if {![dict exists $orientations $orientation]} {
        error "$array: $use is placed in orientation $orientation, which this script does not map"
    }
    lassign [dict get $orientations $orientation] a b d e
    lassign $tile_size tile_left tile_bottom tile_right tile_top
    set corners [list $tile_left $tile_bottom $tile_left $tile_top $tile_right $tile_bottom $tile_right $tile_top]
    set xs [lmap {x y} $corners {expr {$a * $x + $b * $y}}]
    set ys [lmap {x y} $corners {expr {$d * $x + $e * $y}}]
    set c [expr {$llx - [tcl::mathfunc::min {*}$xs]}]
    set f [expr {$lly - [tcl::mathfunc::min {*}$ys]}]

    select cell $use
    delete
    getcell $tile_copy $orientation child 0 0 parent $c $f
    identify $use
    select clear
    select cell $use
    set now [list [instance list celldef] {*}[instance list abutment] [instance orientation]]
    select clear
    if {$now ne [list $tile_copy $llx $lly $urx $ury $orientation]} {
        error "$array: the tile copy landed as $now, not where $use was"
    }

    # The array names each spare output by a label in the top cell, and the
    # freed output's label would take the name of the new pin, so it goes
    set spare_label X${use}_$output_net
    set channel [open $array_mag r]
    set found [regexp -all -inline -line \
        "^flabel locali (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) .* $spare_label\$" [read $channel]]
    close $channel
    if {[llength $found] > 5} {
        error "[repository_path $array_mag] has [expr {[llength $found] / 5}] labels $spare_label"
    }
    if {[llength $found] == 5} {
        box values {*}[lrange $found 1 4]
        erase labels
        select top cell
        select area
        set left [lsearch -all -inline -index 0 [lindex [what -list] 1] $spare_label]
        select clear
        if {[llength $left] > 0} {
            error "$array: the label $spare_label could not be erased"
        }
    }

    # Pins in the top cell, on the copy's met2 pads
    set taken {}
    select top cell
    select area
    foreach label [lindex [what -list] 1] {
        lappend taken [lindex $label 0]
    }
    select clear
    foreach pin $pins {
        if {$pin in $taken} {
            error "$array already has a label $pin"
        }
    }
    set next [expr {[port last] + 1}]
    foreach pin $pins {
        lassign [dict get $pads $pin] x1 y1 x2 y2
        set xs [list [expr {$a * $x1 + $b * $y1 + $c}] [expr {$a * $x2 + $b * $y2 + $c}]]
        set ys [list [expr {$d * $x1 + $e * $y1 + $f}] [expr {$d * $x2 + $e * $y2 + $f}]]
        box values [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
        paint metal2
        label $pin FreeSans 200 0 0 0 c metal2
        port make $next
        port use signal
        port class [expr {$pin eq $output ? "output" : "input"}]
        incr next
    }

    # Layout views of the array copy
    set mag [file join $outdir $array_copy.mag]
    set gds [file join $outdir $array_copy.gds]
    set lef [file join $outdir $array_copy.lef]
    file delete $mag $gds $lef
    cellname rename $array $array_copy
    cellname filepath $array_copy $outdir
    save
    if {![file isfile $mag]} {
        error "Magic wrote no layout to [repository_path $mag]"
    }
    drop_use_folders $mag
    incr written

    write_block_gds $gds
    incr written

    write_lef $lef "# Generated by scripts/eco.tcl from [repository_path $array_mag]; do not edit"
    incr written

    # CDL by text from the tile and array schematics
    set cell_cdl [file join $repository_root cells $cell $cell.cdl]
    require_file $cell_cdl
    set cell_ports [subckt_ports [subckt_lines [read_file $cell_cdl] $cell $cell_cdl]]
    set tile_block [subckt_lines [read_file $tile_cdl] $tile $tile_cdl]
    set array_block [subckt_lines [read_file $array_cdl] $array $array_cdl]

    set instance [dict get $spare instance]
    set found [lsearch -all -inline -regexp $tile_block "(?i)^$instance\\s"]
    if {[llength $found] != 1} {
        error "[repository_path $tile_cdl]: [llength $found] instances named $instance, expected one"
    }
    set words [regexp -all -inline {\S+} [lindex $found 0]]
    if {[lindex $words end] ne $cell || [llength $words] != [llength $cell_ports] + 2} {
        error "[repository_path $tile_cdl]: $instance is not a $cell with [llength $cell_ports] pins"
    }
    set nets [lrange $words 1 end-1]
    foreach {pin net} [concat $inputs [list $output $output_net]] {
        set index [lsearch -exact $cell_ports $pin]
        if {$index < 0} {
            error "[repository_path $cell_cdl]: $cell has no pin $pin"
        }
        if {[lindex $nets $index] ne $net} {
            error "[repository_path $tile_cdl]: $instance pin $pin is on [lindex $nets $index], not $net"
        }
        lset nets $index $pin
    }
    set tile_ports [subckt_ports $tile_block]
    set copy_block [replace_instance $tile_block $instance "$instance [join $nets] $cell" $tile_cdl]
    lset copy_block 0 ".SUBCKT $tile_copy [join [concat $pins $tile_ports]]"
    set info [lsearch -regexp $copy_block {^\*\.PININFO}]
    set pininfo [lmap pin $pins {expr {$pin eq $output ? "$pin:O" : "$pin:I"}}]
    if {$info >= 0} {
        lset copy_block $info "[lindex $copy_block $info] [join $pininfo]"
    }

    set array_ports [subckt_ports $array_block]
    set array_instance X$use
    set found [lsearch -all -inline -regexp $array_block "(?i)^$array_instance\\s"]
    if {[llength $found] != 1} {
        error "[repository_path $array_cdl]: [llength $found] instances named $array_instance, expected one"
    }
    set words [regexp -all -inline {\S+} [lindex $found 0]]
    if {[lindex $words end] ne $tile} {
        error "[repository_path $array_cdl]: $array_instance is not a $tile"
    }
    set line "$array_instance [join [concat $pins [lrange $words 1 end-1]]] $tile_copy"
    set copy_array [replace_instance $array_block $array_instance $line $array_cdl]
    lset copy_array 0 ".SUBCKT $array_copy [join [concat $pins $array_ports]]"
    set info [lsearch -regexp $copy_array {^\*\.PININFO}]
    if {$info >= 0} {
        lset copy_array $info "[lindex $copy_array $info] [join $pininfo]"
    }

    set cdl [file join $outdir $array_copy.cdl]
    set text "* Generated by scripts/eco.tcl from [repository_path $tile_cdl] and [repository_path $array_cdl]; do not edit\n"
    append text "* $array_copy: $gate of tile row $row column $column freed, its pins on met2\n"
    foreach block [list $tile_block $copy_block $copy_array] {
        append text [join $block \n] \n
    }
    write_file $cdl $text
    incr written

    # Verilog with the gate's function from its own model
    set cell_verilog [file join $repository_root verilog $cell.v]
    require_file $cell_verilog
    set assigns [lsearch -all -inline -regexp [split [read_file $cell_verilog] \n] {^\s*assign\s}]
    if {[llength $assigns] == 0} {
        error "[repository_path $cell_verilog] has no assign statement"
    }
    set declared [lmap pin $pins {
        format "    %-6s %s;" [expr {$pin eq $output ? "output" : "input"}] $pin
    }]
    set text "// Generated by scripts/eco.tcl from [repository_path $cell_verilog]; do not edit\n"
    append text "// $array_copy: $gate of tile row $row column $column\n"
    append text "`timescale 1ns / 1ps\n"
    append text "module $array_copy (\n"
    append text "    [join [concat $output [dict keys $inputs]] ",\n    "]\n"
    append text "`ifdef USE_POWER_PINS\n    ,\n    VPWR,\n    VGND\n`endif\n);\n"
    append text "[join [concat [lrange $declared end end] [lrange $declared 0 end-1]] \n]\n\n"
    append text "`ifdef USE_POWER_PINS\n    inout VPWR;\n    inout VGND;\n`else\n"
    append text "    supply1 VPWR;\n    supply0 VGND;\n`endif\n\n"
    append text "[join [lmap line $assigns {string trim $line}] \n]\n"
    append text "endmodule\n"
    regsub -all -line {^assign} $text {    assign} text
    write_file [file join $outdir $array_copy.v] $text
    incr written

    puts "eco: $array_copy: $gate of $use freed as [join $pins {, }], wrote\
        [llength [glob -directory $outdir $array_copy.* $tile_copy.mag]] files in [repository_path $outdir]"
} message]

if {$status} {
    puts "eco: error: $message"
}
puts "eco: $written of 6 files written"
if {$status || $written != 6} {
    exit 1
}
exit 0
