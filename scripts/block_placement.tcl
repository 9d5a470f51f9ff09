# A routed block's placed cells without its routing, as a Magic block for the margin check:
# magic ... block_placement.tcl OUT.mag BLOCK.def CELL.mag ...
# Run it from a scratch folder, because Magic leaves its side files in the
# working directory.

set script [info script]
set loaded 0
set asked -1

# DEF statements that are kept. Every other statement and section is dropped
# and counted: the router's NETS, the power grid's SPECIALNETS, the PINS with
# their metal, VIAS, ROW, TRACKS, GCELLGRID and any other. The routed metal
# follows the kit's tech LEF, whose vias enclose mcon in met1 by exactly the
# kit's rules, so it is held to the kit's rules by sign-off and not to ours.
set kept_statements {VERSION DIVIDERCHAR BUSBITCHARS DESIGN UNITS DIEAREA}

# Magic's names of the DEF orientations of a row
set orientations {N 0 FN 0h S 180 FS 180h}

# DEF text split into top-level statements and sections
# Returns a list of keyword, count (of a section, or "") and text.
proc def_parts {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set parts {}
    set count [llength $lines]
    set index 0
    set ended 0
    while {$index < $count} {
        set line [lindex $lines $index]
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            incr index
            continue
        }
        if {$ended} {
            error "[repository_path $path] line [expr {$index + 1}]: text after END DESIGN"
        }
        set keyword [lindex $words 0]
        if {$keyword eq "END" && [lindex $words 1] eq "DESIGN"} {
            set ended 1
            incr index
            continue
        }

        # A section runs from "KEYWORD count ;" to "END KEYWORD"
        if {[regexp {^\s*([A-Z]+)\s+([0-9]+)\s*;\s*$} $line -> keyword size]} {
            set last [lsearch -regexp -start $index $lines "^\\s*END\\s+$keyword\\s*$"]
            if {$last < 0} {
                error "[repository_path $path] line [expr {$index + 1}]: $keyword has no END $keyword"
            }
            lappend parts $keyword $size [join [lrange $lines $index $last] \n]
            set index [expr {$last + 1}]
            continue
        }

        # A statement runs to its semicolon
        set first $index
        while {![regexp {(^|\s);(\s|$)} [lindex $lines $index]]} {
            incr index
            if {$index >= $count} {
                error "[repository_path $path] line [expr {$first + 1}]: $keyword has no closing semicolon"
            }
        }
        lappend parts $keyword "" [join [lrange $lines $first $index] \n]
        incr index
    }
    if {!$ended} {
        error "[repository_path $path] has no END DESIGN"
    }
    return $parts
}

# Components as name -> {master x y orientation}
proc def_components {path text} {
    set body [join [lrange [split $text \n] 1 end-1] \n]
    set components [dict create]
    foreach statement [lrange [split $body ";"] 0 end-1] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {![regexp {^- (\S+) (\S+)((?: \+ .*)?)$} $statement -> name master options]} {
            error "[repository_path $path]: unreadable component \"$statement\""
        }
        if {![regexp {\+ (?:PLACED|FIXED) \( (-?[0-9]+) (-?[0-9]+) \) (\S+)} $options -> x y orientation]} {
            error "[repository_path $path]: component $name is not placed"
        }
        if {[dict exists $components $name]} {
            error "[repository_path $path]: component $name is listed twice"
        }
        dict set components $name [list $master $x $y $orientation]
    }
    if {[string trim [lindex [split $body ";"] end]] ne ""} {
        error "[repository_path $path]: unreadable text before END COMPONENTS"
    }
    return $components
}

# DEF distance to Magic's internal units of 0.005 um
proc internal {value units shown} {
    set scaled [expr {$value * 200}]
    if {$scaled % $units != 0} {
        error "$shown: [expr {double($value) / $units}] um is off the 0.005 um grid"
    }
    return [expr {$scaled / $units}]
}

# Magic exits 0 after a Tcl error, so every error ends here with exit 1
set status [catch {
    source [file join [file dirname [file normalize $script]] magic_common.tcl]

    set arguments [script_arguments $script]
    if {[llength $arguments] < 3} {
        error "usage: magic ... block_placement.tcl OUT.mag BLOCK.def CELL.mag ..."
    }
    lassign $arguments mag def
    set mag [file normalize $mag]
    set def [file normalize $def]
    set mags [lrange $arguments 2 end]
    set asked [llength $mags]
    if {[file extension $mag] ne ".mag"} {
        error "[repository_path $mag] is not a .mag file"
    }
    if {![file isfile $def]} {
        error "[repository_path $def] is missing"
    }
    units internal
    snap internal

    # Kept and dropped parts of the DEF
    set kept {}
    set dropped [dict create]
    set counted [dict create]
    set design ""
    set components ""
    foreach {keyword size text} [def_parts $def] {
        if {$keyword eq "COMPONENTS"} {
            if {$components ne ""} {
                error "[repository_path $def] has two COMPONENTS sections"
            }
            set components [def_components $def $text]
            if {[dict size $components] != $size} {
                error "[repository_path $def] declares $size components and lists [dict size $components]"
            }
            lappend kept $text
        } elseif {$keyword in $kept_statements} {
            if {[regexp -all -line "^\\s*$keyword\\s" [join $kept \n]] > 0} {
                error "[repository_path $def] has two $keyword statements"
            }
            lappend kept $text
        } elseif {$size ne ""} {
            dict set dropped $keyword "$keyword ($size)"
        } else {
            dict incr counted $keyword
            set number [dict get $counted $keyword]
            dict set dropped $keyword "$keyword ($number [expr {$number == 1 ? "statement" : "statements"}])"
        }
    }
    set kept_text [join $kept \n]
    if {![regexp -line {^\s*DESIGN\s+(\S+)\s*;} $kept_text -> design]} {
        error "[repository_path $def] has no DESIGN line"
    }
    if {$components eq ""} {
        error "[repository_path $def] has no COMPONENTS section"
    }
    if {![regexp -line {^\s*UNITS\s+DISTANCE\s+MICRONS\s+([0-9]+)\s*;} $kept_text -> units]} {
        error "[repository_path $def] has no UNITS DISTANCE MICRONS line"
    }
    if {![regexp -line {^\s*DIEAREA\s+\(\s*(-?[0-9]+)\s+(-?[0-9]+)\s*\)\s+\(\s*(-?[0-9]+)\s+(-?[0-9]+)\s*\)\s*;} \
            $kept_text -> die_left die_bottom die_right die_top]} {
        error "[repository_path $def] has no DIEAREA of two corners"
    }
    set die [lmap value [list $die_left $die_bottom $die_right $die_top] {
        internal $value $units "[repository_path $def] DIEAREA"
    }]

    set placement [file rootname $mag].def
    set channel [open $placement w]
    puts $channel "# Written by scripts/block_placement.tcl from [repository_path $def], its placed components alone"
    puts $channel $kept_text
    puts $channel "END DESIGN"
    close $channel

    # Cells first, so that the DEF places these and not empty stand-ins
    set cells {}
    foreach path $mags {
        lappend cells [load_cell [file normalize $path]]
        incr loaded
    }
    set name [file rootname [file tail $mag]]
    foreach cell [list $design $name] {
        if {$cell in [cellname list allcells]} {
            error "$cell has the name of a cell already loaded"
        }
    }

    # Magic reads the DEF into a cell of the design's name
    file delete $mag
    load $design
    def read $placement
    if {[cellname list window] ne $design} {
        error "Magic shows [cellname list window], not $design, after reading the DEF"
    }

    # Every instance where the DEF puts it, and nothing else in the cell
    select top cell
    select area
    lassign [what -list] paint labels instances
    select clear
    if {[llength $paint] > 0 || [llength $labels] > 0} {
        error "the placement holds paint ([join $paint {, }]) or labels of its own"
    }
    if {[llength $instances] != [dict size $components]} {
        error "Magic placed [llength $instances] instances, and the DEF lists [dict size $components]"
    }
    set sizes [dict create]
    foreach cell $cells {
        load $cell
        lassign [property FIXED_BBOX] left bottom right top
        dict set sizes $cell [list [expr {$right - $left}] [expr {$top - $bottom}]]
    }
    load $design
    set used [dict create]
    set boxes {}
    foreach instance $instances {
        lassign $instance instance_name master
        if {$master ni $cells} {
            error "instance $instance_name is a $master, which is not among the cells given"
        }
        if {![dict exists $components $instance_name]} {
            error "Magic placed $instance_name, which the DEF does not list"
        }
        lassign [dict get $components $instance_name] def_master x y orientation
        if {$def_master ne $master} {
            error "instance $instance_name is a $master in Magic and a $def_master in the DEF"
        }
        if {![dict exists $orientations $orientation]} {
            error "instance $instance_name has orientation $orientation, which no row has"
        }
        set x [internal $x $units "instance $instance_name"]
        set y [internal $y $units "instance $instance_name"]
        lassign [dict get $sizes $master] width height
        set wanted [list $x $y [expr {$x + $width}] [expr {$y + $height}]]

        select cell $instance_name
        set abutment [instance list abutment]
        set turned [instance orientation]
        select clear
        if {$abutment ne $wanted || $turned ne [dict get $orientations $orientation]} {
            error "Magic placed $instance_name at $abutment in orientation $turned, and the DEF at\
                $wanted in $orientation"
        }
        dict incr used $master
        lappend boxes [list {*}$wanted $instance_name]
    }

    # No two instances overlap
    # A DEF placed on an older LEF of a cell that has since grown passes the
    # checks above, because Magic takes each box from the .mag.
    set boxes [lsort -integer -index 0 $boxes]
    set count [llength $boxes]
    for {set one 0} {$one < $count} {incr one} {
        lassign [lindex $boxes $one] left bottom right top first
        for {set two [expr {$one + 1}]} {$two < $count} {incr two} {
            lassign [lindex $boxes $two] other_left other_bottom other_right other_top second
            if {$other_left >= $right} {
                break
            }
            if {$other_bottom < $top && $other_top > $bottom} {
                error "instances $first and $second overlap, at\
                    [format %.3f [expr {$other_left * 0.005}]] [format %.3f [expr {max($bottom, $other_bottom) * 0.005}]] um"
            }
        }
    }

    # Flat copy as a block with the die area as its box
    # The checker's cell loader wants paint of the cell's own, which a cell
    # of instances alone does not have, so the placement is saved flat.
    select top cell
    flatten $name
    load $name
    select top cell
    select area
    set paint [lindex [what -list] 0]
    select clear
    if {[cellname list window] ne $name || [llength [cellname list children $name]] > 0
            || [llength $paint] == 0} {
        error "flattening the placement failed ([llength $paint] layers in [cellname list window])"
    }
    property LEFclass BLOCK
    property FIXED_BBOX $die

    save $mag
    if {![file isfile $mag]} {
        error "Magic wrote no layout to [repository_path $mag]"
    }
    set channel [open $mag r]
    set uses [regexp -all -line {^use } [read $channel]]
    close $channel
    if {$uses > 0} {
        error "[repository_path $mag] holds $uses instances after flattening"
    }

    set parts [lmap keyword [lsort [dict keys $dropped]] {dict get $dropped $keyword}]
    puts "block_placement: $design: dropped [expr {[llength $parts] > 0 ? [join $parts {, }] : "nothing"}]"
    puts "block_placement: $design: [llength $instances] instances of [dict size $used] cells placed,\
        wrote [repository_path $mag] flat"
} message]

if {$status} {
    puts "block_placement: error: $message"
}
if {$asked >= 0} {
    puts "block_placement: $loaded of $asked cells loaded"
}
if {$status || $loaded != $asked} {
    exit 1
}
exit 0
