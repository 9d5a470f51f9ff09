# Frees spare gates of the array by metal alone:
# magic ... eco.tcl OUTDIR ARRAY.mag ARRAY.cdl TILE.spares ROW COLUMN GATE [ROW COLUMN GATE ...]
# Run it from a scratch folder, because Magic leaves its side files in the
# working directory.

set script [info script]
set written 0
set expected 0

# Array shape and tile
set rows 4
set columns 4
set tile scsparefab__tile
set tile_size {0 0 3772 544}

# Pin stacks, by the mcon's centre in tile units (0.005 um)
# Each mcon sits on the gate's own pad or strip, clear of its licons where
# the pad has room. inv_2's A pad, nand2_1's A and B pads and aoi21_1's A1
# and B1 pads are filled by two licons, so the mcon goes between them.
set pin_sites {
    inv_2   {A {456 232} Y {564 232}}
    nand2_1 {A {1383 232} B {1207 232} Y {1548 232}}
    aoi21_1 {A1 {2540 232} A2 {2417 304} B1 {2946 232} Y {2820 232}}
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

# Spare gates of the tile, with every field checked
proc read_spares {path} {
    require_file $path
    set shown [repository_path $path]
    set text [join [lsearch -all -inline -not -regexp [split [read_file $path] \n] {^\s*#}] \n]
    if {[catch {dict size $text}] || [dict size $text] == 0} {
        error "$shown is not a Tcl dict of spare gates"
    }
    dict for {gate spare} $text {
        if {[catch {dict size $spare}]} {
            error "$shown: $gate is not a dict"
        }
        foreach key {instance cell inputs output ties} {
            if {![dict exists $spare $key]} {
                error "$shown: $gate has no $key"
            }
        }
        set inputs [dict get $spare inputs]
        if {[catch {dict size $inputs}] || [dict size $inputs] == 0} {
            error "$shown: $gate: inputs is not a list of pins and nets"
        }
        if {[llength [dict get $spare output]] != 2} {
            error "$shown: $gate: output is not a pin and a net"
        }
        set ties [dict get $spare ties]
        if {[llength $ties] == 0} {
            error "$shown: $gate has no tie boxes"
        }
        foreach box $ties {
            if {[llength $box] != 4 || [llength [lsearch -all -not -regexp $box {^-?[0-9]+$}]] > 0} {
                error "$shown: $gate: tie box \"$box\" is not four whole numbers"
            }
            lassign $box x1 y1 x2 y2
            if {$x2 <= $x1 || $y2 <= $y1} {
                error "$shown: $gate: tie box \"$box\" is empty"
            }
        }
    }
    return $text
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
            if {$start >= 0} {
                error "[repository_path $path] has two .SUBCKT $name"
            }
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

# Index of the one instance line of a block with that name
proc instance_index {block instance path} {
    set found [lsearch -all -regexp $block "(?i)^[string map {. \\.} $instance]\\s"]
    if {[llength $found] != 1} {
        error "[repository_path $path]: [llength $found] instances named $instance, expected one"
    }
    return [lindex $found 0]
}

proc instance_words {block instance path} {
    regexp -all -inline {\S+} [lindex $block [instance_index $block $instance $path]]
}

proc replace_instance {block instance line path} {
    lset block [instance_index $block $instance $path] $line
    return $block
}

# Adds pins to the PININFO line, where the block has one
proc add_pininfo {block pininfo} {
    set info [lsearch -regexp $block {^\*\.PININFO}]
    if {$info >= 0} {
        lset block $info "[lindex $block $info] [join $pininfo]"
    }
    return $block
}

# Labels in the top cell of the window
proc top_labels {} {
    select top cell
    select area
    set labels [lmap label [lindex [what -list] 1] {lindex $label 0}]
    select clear
    return $labels
}

# Schematic of the array copy, by text from the tile and array CDL
# Each tile copy is the tile with the freed gates' pins renamed to ports,
# and it replaces the tile instance X<position> of the array.
proc eco_cdl {requests spares pins array_copy tile_cdl array_cdl} {
    set tile $::tile
    set array $eco_list::array
    set tile_block [subckt_lines [read_file $tile_cdl] $tile $tile_cdl]
    set array_block [subckt_lines [read_file $array_cdl] $array $array_cdl]
    set tile_ports [subckt_ports $tile_block]
    set array_ports [subckt_ports $array_block]
    if {[llength $array_ports] == 0} {
        error "[repository_path $array_cdl]: .SUBCKT $array has no ports"
    }

    set blocks [list $tile_block]
    set copy_array $array_block
    set array_pins {}
    set array_info {}
    dict for {position gates} $requests {
        set tile_copy [eco_list::tile_copy $position $gates]
        set copy_block $tile_block
        set copy_pins {}
        set copy_info {}
        foreach gate $gates {
            set spare [dict get $spares $gate]
            set cell [dict get $spare cell]
            lassign [dict get $spare output] output output_net
            set cell_cdl [file join $::repository_root cells $cell $cell.cdl]
            require_file $cell_cdl
            set cell_ports [subckt_ports [subckt_lines [read_file $cell_cdl] $cell $cell_cdl]]

            set instance [dict get $spare instance]
            set words [instance_words $copy_block $instance $tile_cdl]
            if {[lindex $words end] ne $cell || [llength $words] != [llength $cell_ports] + 2} {
                error "[repository_path $tile_cdl]: $instance is not a $cell with [llength $cell_ports] pins"
            }
            set nets [lrange $words 1 end-1]
            foreach {pin net} [concat [dict get $spare inputs] [list $output $output_net]] {
                set index [lsearch -exact $cell_ports $pin]
                if {$index < 0} {
                    error "[repository_path $cell_cdl]: $cell has no pin $pin"
                }
                if {[lindex $nets $index] ne $net} {
                    error "[repository_path $tile_cdl]: $instance pin $pin is on [lindex $nets $index], not $net"
                }
                set name [dict get $pins $position $gate $pin]
                lset nets $index $name
                lappend copy_pins $name
                lappend copy_info $name:[expr {$pin eq $output ? "O" : "I"}]
            }
            set copy_block [replace_instance $copy_block $instance "$instance [join $nets] $cell" $tile_cdl]
        }
        lset copy_block 0 ".SUBCKT $tile_copy [join [concat $copy_pins $tile_ports]]"
        lappend blocks [add_pininfo $copy_block $copy_info]

        set words [instance_words $copy_array X$position $array_cdl]
        if {[lindex $words end] ne $tile} {
            error "[repository_path $array_cdl]: X$position is not a $tile"
        }
        set line "X$position [join [concat $copy_pins [lrange $words 1 end-1]]] $tile_copy"
        set copy_array [replace_instance $copy_array X$position $line $array_cdl]
        lappend array_pins {*}$copy_pins
        lappend array_info {*}$copy_info
    }
    lset copy_array 0 ".SUBCKT $array_copy [join [concat $array_pins $array_ports]]"
    lappend blocks [add_pininfo $copy_array $array_info]

    set text "* Generated by scripts/eco.tcl from [repository_path $tile_cdl] and [repository_path $array_cdl]; do not edit\n"
    dict for {position gates} $requests {
        append text "* $position: [join $gates {, }] freed, pins on met2\n"
    }
    foreach block $blocks {
        append text [join $block \n] \n
    }
    return $text
}

# Verilog of the array copy, each gate's function from its own model with
# its pins renamed
proc eco_verilog {requests spares pins array_copy} {
    set assigns {}
    set outputs {}
    set inputs {}
    set folder [file join $::repository_root verilog]
    dict for {position gates} $requests {
        foreach gate $gates {
            set spare [dict get $spares $gate]
            set cell [dict get $spare cell]
            lassign [dict get $spare output] output
            set names [dict get $pins $position $gate]
            set cell_verilog [file join $folder $cell.v]
            require_file $cell_verilog
            set found [lsearch -all -inline -regexp [split [read_file $cell_verilog] \n] {^\s*assign\s}]
            if {[llength $found] != 1
                    || ![regexp {^\s*assign\s+(\w+)\s*=\s*([^;]+);\s*$} [lindex $found 0] -> target expression]} {
                error "[repository_path $cell_verilog] has no single assign statement"
            }
            if {$target ne $output} {
                error "[repository_path $cell_verilog] assigns $target, not its output $output"
            }
            set renamed ""
            foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[^A-Za-z_]+} $expression] {
                if {[regexp {^[A-Za-z_]} $token]} {
                    if {![dict exists $names $token] || $token eq $output} {
                        error "[repository_path $cell_verilog]: $token in the assign statement is not an input of $cell"
                    }
                    set token [dict get $names $token]
                }
                append renamed $token
            }
            lappend assigns "    assign [dict get $names $output] = [string trim $renamed];"
            dict for {pin name} $names {
                if {$pin eq $output} {
                    lappend outputs $name
                } else {
                    lappend inputs $name
                }
            }
        }
    }

    set text "// Generated by scripts/eco.tcl from the cell models in [repository_path $folder]; do not edit\n"
    append text "// $array_copy\n"
    append text "`timescale 1ns / 1ps\n"
    append text "module $array_copy (\n"
    append text "    [join [concat $outputs $inputs] ",\n    "]\n"
    append text "`ifdef USE_POWER_PINS\n    ,\n    VPWR,\n    VGND\n`endif\n);\n"
    foreach name $outputs {
        append text [format "    %-6s %s;" output $name] \n
    }
    foreach name $inputs {
        append text [format "    %-6s %s;" input $name] \n
    }
    append text "\n`ifdef USE_POWER_PINS\n    inout VPWR;\n    inout VGND;\n`else\n"
    append text "    supply1 VPWR;\n    supply0 VGND;\n`endif\n\n"
    append text [join $assigns \n] \n
    append text "endmodule\n"
    return $text
}

# Magic exits 0 after a Tcl error, so every error ends here with exit 1
set status [catch {
    source [file join [file dirname [file normalize $script]] magic_common.tcl]
    source [file join [file dirname [file normalize $script]] eco_list.tcl]

    set arguments [script_arguments $script]
    if {[llength $arguments] < 7} {
        error "usage: magic ... eco.tcl OUTDIR ARRAY.mag ARRAY.cdl TILE.spares ROW COLUMN GATE ..."
    }
    set words [lassign $arguments outdir array_mag array_cdl spares_path]
    set outdir [file normalize $outdir]

    # Requests against the tile's spare gates
    set requests [eco_list::requests $words]
    set spares [read_spares $spares_path]
    dict for {position gates} $requests {
        foreach gate $gates {
            if {![dict exists $spares $gate]} {
                error "unknown gate \"$gate\"; the tile's spare gates are [join [dict keys $spares] {, }]"
            }
            if {![dict exists $pin_sites $gate]} {
                error "gate $gate has no pin sites in [repository_path $script]"
            }
        }
    }
    set tile_mag [file join $repository_root tiles $tile.mag]
    set tile_cdl [file join $repository_root tiles $tile.cdl]
    foreach path [list $array_mag $array_cdl $tile_mag $tile_cdl] {
        require_file $path
    }

    # Pins of each freed gate, in the cell's order, as the views name them
    set pins {}
    dict for {position gates} $requests {
        foreach gate $gates {
            set spare [dict get $spares $gate]
            lassign [dict get $spare output] output
            set own [concat [dict keys [dict get $spare inputs]] $output]
            set sites [dict get $pin_sites $gate]
            if {[lsort [dict keys $sites]] ne [lsort $own]} {
                error "gate $gate: pin sites [dict keys $sites] differ from its pins $own"
            }
            foreach pin $own {
                dict set pins $position $gate $pin [eco_list::pin $position $gate $pin]
            }
        }
    }
    set pin_names {}
    dict for {position gates} $pins {
        dict for {gate names} $gates {
            lappend pin_names {*}[dict values $names]
        }
    }
    set array_copy [eco_list::array_copy $requests]

    # Schematic and model first, so that a fault in them leaves no files
    set cdl_text [eco_cdl $requests $spares $pins $array_copy $tile_cdl $array_cdl]
    set verilog_text [eco_verilog $requests $spares $pins $array_copy]
    set expected [expr {[dict size $requests] + 5}]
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

    # One tile copy per position, with the ties of every gate freed there cut
    set pads {}
    dict for {position gates} $requests {
        set tile_copy [eco_list::tile_copy $position $gates]
        set copy_mag [file join $outdir $tile_copy.mag]
        file delete $copy_mag
        file copy $tile_mag $copy_mag
        load_cell $copy_mag

        foreach gate $gates {
            foreach tie [dict get $spares $gate ties] {
                box values {*}$tie
                erase locali
                erase labels
            }
        }
        set left [top_labels]
        foreach gate $gates {
            foreach net [lsort -unique [dict values [dict get $spares $gate inputs]]] {
                if {$net in $left} {
                    error "$tile_copy: label $net is still there after the ties of $gate were cut"
                }
            }
        }

        # Pin stacks and labels
        set number [expr {[port last] + 1}]
        foreach gate $gates {
            lassign [dict get $spares $gate output] output
            dict for {pin name} [dict get $pins $position $gate] {
                lassign [dict get $pin_sites $gate $pin] x y
                set pad [list [expr {$x - $half_pad_x}] [expr {$y - $half_pad_y}] \
                    [expr {$x + $half_pad_x}] [expr {$y + $half_pad_y}]]
                dict set pads $name $pad
                box values {*}$pad
                paint metal1
                paint metal2
                box values [expr {$x - $half_mcon}] [expr {$y - $half_mcon}] \
                    [expr {$x + $half_mcon}] [expr {$y + $half_mcon}]
                paint mcon
                box values [expr {$x - $half_via}] [expr {$y - $half_via}] \
                    [expr {$x + $half_via}] [expr {$y + $half_via}]
                paint via1
                box values {*}$pad
                label $name FreeSans 200 0 0 0 c metal2
                port make $number
                port use signal
                port class [expr {$pin eq $output ? "output" : "input"}]
                incr number
            }
        }
        # A path given to save would become the cell's name, so the copy is
        # saved where it was loaded from
        save
        drop_use_folders $copy_mag
        incr written
    }

    # Array copy
    load_cell $array_mag
    set array [cellname list window]
    if {$array ne $eco_list::array} {
        error "[repository_path $array_mag] holds $array, not $eco_list::array"
    }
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

    set transforms {}
    dict for {position gates} $requests {
        regexp {^r(\d+)c(\d+)$} $position -> row column
        set tile_copy [eco_list::tile_copy $position $gates]
        set wanted [lsearch -all -inline -index 2 -integer \
            [lsearch -all -inline -index 1 -integer $placed [lindex $lefts $column]] \
            [lindex $bottoms $row]]
        if {[llength $wanted] != 1} {
            error "$array: [llength $wanted] tiles at row $row column $column"
        }
        lassign [lindex $wanted 0] use llx lly urx ury orientation
        if {$use ne $position} {
            error "$array: the tile at row $row column $column is named $use, not $position as in the schematic"
        }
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
        dict set transforms $position [list $a $b $c $d $e $f]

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

        # The array names each spare output by a label in the top cell, and
        # a freed output's label would take the name of the new pin, so it goes
        set text [read_file $array_mag]
        foreach gate $gates {
            lassign [dict get $spares $gate output] output output_net
            set spare_label X${use}_$output_net
            set found [regexp -all -inline -line \
                "^flabel locali (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) .* $spare_label\$" $text]
            if {[llength $found] > 5} {
                error "[repository_path $array_mag] has [expr {[llength $found] / 5}] labels $spare_label"
            }
            if {[llength $found] == 5} {
                box values {*}[lrange $found 1 4]
                erase labels
                if {$spare_label in [top_labels]} {
                    error "$array: the label $spare_label could not be erased"
                }
            }
        }
    }

    # Pins in the top cell, on the copies' met2 pads
    set taken [top_labels]
    foreach name $pin_names {
        if {$name in $taken} {
            error "$array already has a label $name"
        }
    }
    set next [expr {[port last] + 1}]
    dict for {position gates} $requests {
        lassign [dict get $transforms $position] a b c d e f
        foreach gate $gates {
            lassign [dict get $spares $gate output] output
            dict for {pin name} [dict get $pins $position $gate] {
                lassign [dict get $pads $name] x1 y1 x2 y2
                set xs [list [expr {$a * $x1 + $b * $y1 + $c}] [expr {$a * $x2 + $b * $y2 + $c}]]
                set ys [list [expr {$d * $x1 + $e * $y1 + $f}] [expr {$d * $x2 + $e * $y2 + $f}]]
                box values [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                    [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
                paint metal2
                label $name FreeSans 200 0 0 0 c metal2
                port make $next
                port use signal
                port class [expr {$pin eq $output ? "output" : "input"}]
                incr next
            }
        }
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

    write_file [file join $outdir $array_copy.cdl] $cdl_text
    incr written
    write_file [file join $outdir $array_copy.v] $verilog_text
    incr written

    puts "eco: $array_copy: [llength [concat {*}[dict values $requests]]] spare gates in [dict size $requests] tiles freed as [llength $pin_names] pins"
} message]

if {$status} {
    puts "eco: error: $message"
}
puts "eco: $written of $expected files written"
if {$status || $written != $expected || $expected == 0} {
    exit 1
}
exit 0
