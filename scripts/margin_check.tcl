# Kit DRC with the margin table's rules raised, cell by cell:
# magic ... margin_check.tcl KIT.tech MARGINS.tcl PENDING OUTDIR TAP.mag CELL.mag ...
# Run it from a scratch folder, because Magic leaves its side files in the
# working directory.

set script [info script]
set asked -1
set checked 0
set violating 0

# Rules that the checker raises, each of which needs its row in the margin table
set raised_rules {
    diff/tap.3  diff/tap.9  diff/tap.11  diff/tap.15a  diff/tap.15b
    {diff/tap.20 + diff/tap.17,19}  {diff/tap.23 + diff/tap.22}
    diff/tap.8  diff/tap.10  diff/tap.17  diff/tap.19
    poly.2  poly.4  poly.5  poly.6  poly.9
    licon.2  licon.5b  {licon.9 + psdm.5a}  licon.10  licon.11  licon.14
    licon.5a  licon.5c  licon.7  licon.8  licon.8a
    li.3  li.c2  li.5
    mcon.2
    met1.2  met1.3a  met1.3b  met1.4  met1.5
}

# A table must hold a row for every rule of the checker and for no other
proc check_table_rules {rules shown} {
    set missing {}
    foreach rule $::raised_rules {
        if {![dict exists $rules $rule]} {
            lappend missing $rule
        }
    }
    set extra {}
    foreach rule [dict keys $rules] {
        if {$rule ni $::raised_rules} {
            lappend extra $rule
        }
    }

    set faults {}
    if {[llength $missing] > 0} {
        lappend faults "no [expr {[llength $missing] == 1 ? "row" : "rows"}] for [joined_names $missing],\
            which the checker raises"
    }
    if {[llength $extra] > 0} {
        lappend faults "[expr {[llength $extra] == 1 ? "a row" : "rows"}] for [joined_names $extra],\
            which the checker does not raise"
    }
    if {[llength $faults] > 0} {
        error "margin table $shown has [join $faults {, and }]"
    }
}

proc joined_names {words} {
    if {[llength $words] == 1} {
        return [lindex $words 0]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Internal units to um, relative to the cell's place in its row
# An internal unit is 0.005 um under magscale 1 2, which the script checks.
proc microns {box offset} {
    lassign $box left bottom right top
    lmap value [list [expr {$left - $offset}] $bottom [expr {$right - $offset}] $top] {
        format %.3f [expr {$value * 0.005}]
    }
}

proc fixed_bbox {cell} {
    load $cell
    return [property FIXED_BBOX]
}

# Flat copy of tap, cell and tap, abutted on their fixed boxes, or of a block alone
# Returns the flat cell's name and the cell's offset in it.
proc place_in_row {tap cell} {
    lassign [fixed_bbox $tap] tap_left tap_bottom tap_right
    lassign [fixed_bbox $cell] cell_left cell_bottom cell_right
    set offset [expr {$tap_right - $tap_left}]
    set far [expr {$offset + $cell_right - $cell_left}]

    # A block holds its own taps, and is checked alone where it was drawn
    load $cell
    set block [expr {[property LEFclass] eq "BLOCK"}]
    if {$block} {
        set offset 0
    }

    set row margin_row_$cell
    set flat margin_flat_$cell
    foreach name [list $row $flat] {
        if {[cellname list exists $name]} {
            error "$cell: cell $name is already in Magic"
        }
    }
    cellname create $row
    load $row
    box values 0 0 0 0
    if {$block} {
        getcell $cell child 0 0 parent 0 0
        set members [list $cell]
    } else {
        getcell $tap child $tap_left $tap_bottom parent 0 0
        getcell $cell child $cell_left $cell_bottom parent $offset 0
        getcell $tap child $tap_left $tap_bottom parent $far 0
        set members [list $tap $cell]
    }
    if {[lsort [cellname list children $row]] ne [lsort -unique $members]} {
        error "$cell: the row holds [cellname list children $row]"
    }
    select top cell
    set row_box [box values]
    flatten $flat
    load $flat

    # Flattening into a name that exists leaves that cell as it was, so
    # the flat row is checked for paint over the whole row.
    select top cell
    select area
    set paint [lindex [what -list] 0]
    set flat_box [box values]
    select clear
    if {[cellname list window] ne $flat || [llength [cellname list children $flat]] > 0
            || [llength $paint] == 0 || $flat_box ne $row_box} {
        error "$cell: flattening its row failed ([llength $paint] layers, box $flat_box, row $row_box)"
    }
    return [dict create name $flat offset $offset]
}

# DRC errors of a flat cell, as rule and joined error area
# Magic marks one violation with several error tiles, which are joined.
# An error whose message names no rule keeps its whole message.
proc drc_errors {flat} {
    load [dict get $flat name]
    select top cell
    drc check
    drc catchup
    set tiles [dict create]
    foreach {why boxes} [drc listall why] {
        if {![regexp {\(([^()]*)\)\s*$} $why -> rule]} {
            set rule $why
        }
        dict lappend tiles $rule {*}$boxes
    }
    select clear
    set errors {}
    dict for {rule boxes} $tiles {
        foreach box [join_boxes $boxes] {
            lappend errors $rule $box
        }
    }
    return $errors
}

# Contact areas larger than one cut (0.17 um, licon.1 and mcon.1)
# Magic fills such an area with cuts at exactly the kit's spacing, which no
# raised rule sees, so the areas are found in the paint. Magic saves the
# selected contact paint as tiles, and touching tiles are joined.
proc contact_areas {flat types outdir} {
    set cut 34
    load [dict get $flat name]
    select top cell
    select area [join [lsort -unique [dict values $types]] ,]
    set saved [file join $outdir contacts_[dict get $flat name]]
    file delete $saved.mag
    select save $saved
    select clear
    if {![file isfile $saved.mag]} {
        error "Magic did not save the contacts of [dict get $flat name]"
    }

    set channel [open $saved.mag r]
    set lines [split [read $channel] \n]
    close $channel
    set families [dict create licon {} mcon {}]
    set family ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            set family ""
            if {[dict exists $types $layer]} {
                set family [expr {[dict get $types $layer] eq "mcon" ? "mcon" : "licon"}]
            }
        } elseif {$family ne ""} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> left bottom right top]} {
                error "cannot read \"$line\" in [repository_path $saved.mag]"
            }
            dict lappend families $family [list $left $bottom $right $top]
        }
    }

    set large {}
    dict for {family boxes} $families {
        foreach box [join_boxes $boxes] {
            lassign $box left bottom right top
            if {$right - $left > $cut || $top - $bottom > $cut} {
                lappend large $box
            }
        }
    }
    return $large
}

# Magic exits 0 after a Tcl error, so every error ends here with exit 1
set status [catch {
    set here [file dirname [file normalize $script]]
    source [file join $here magic_common.tcl]
    source [file join $here margin_table.tcl]

    set arguments [script_arguments $script]
    if {[llength $arguments] < 6} {
        error "usage: magic ... margin_check.tcl KIT.tech MARGINS.tcl PENDING OUTDIR TAP.mag CELL.mag ..."
    }
    lassign $arguments kit_tech table_file pending_file outdir tap_mag
    set mags [lrange $arguments 5 end]
    set asked [llength $mags]
    set kit_tech [file normalize $kit_tech]
    set outdir [file normalize $outdir]
    file mkdir $outdir

    # Margin table, and a pending row for every margin that is not met
    set table [read_margin_table $table_file]
    set rules [dict get $table rules]
    set pending [read_pending $pending_file]
    foreach {name reason row} [dict get $table unmet] {
        if {![dict exists $pending $row]} {
            error "the $name margin is unmet, and [repository_path $pending_file] has no row $row"
        }
        puts "margin: $name margin unmet, pending row $row: $reason"
    }

    # Kit sizes as the tech has them
    set sizes [dict get $table sizes]
    dict for {rule count} [check_kit_sizes $kit_tech $sizes] {
        set plural [expr {$count == 1 ? "" : "s"}]
        puts "margin: kit size $rule [lindex [dict get $sizes $rule] 0] um, as on $count width line$plural of the tech, not raised"
    }

    # Tech copy with the table's rules raised
    set copy [file join $outdir [file tail $kit_tech]]
    set raised [write_raised_tech $kit_tech $copy $rules]
    check_table_rules $rules [repository_path $table_file]
    set listing [open [file join $outdir raised.txt] w]
    puts $listing "# Written by scripts/margin_check.tcl: the table's rules as raised in [file tail $copy]"
    set lines 0
    dict for {rule changes} $raised {
        foreach change $changes {
            puts $listing "$rule\t$change"
            incr lines
        }
    }
    close $listing
    puts "margin: [dict size $raised] rules raised on $lines lines in [repository_path $copy]"

    tech load $copy -noprompt
    if {[file normalize [tech filename]] ne $copy} {
        error "Magic did not load [repository_path $copy] (it has [tech filename])"
    }
    if {[tech lambda] ne "1 2"} {
        error "Magic's grid is [tech lambda] internal units per lambda, not 1 2"
    }
    drc style drc(full)
    drc euclidean on
    units internal
    snap internal

    set contact_types [contact_types $copy]
    set tap [load_cell [file normalize $tap_mag]]

    # Each cell in a row between two taps, and each block alone
    # Magic's full rules want a tap within reach of every well and diffusion
    # (nwell.4, LU.2, LU.3), which a tapless cell alone does not have.
    set counts [dict create]
    set results {}
    foreach mag $mags {
        if {[catch {
            set cell [load_cell [file normalize $mag]]
            set flat [place_in_row $tap $cell]
            set errors [drc_errors $flat]
            set contacts [contact_areas $flat $contact_types $outdir]
        } message]} {
            puts "margin: error: $message"
            continue
        }
        incr checked

        set offset [dict get $flat offset]
        set margin 0
        set kit 0
        foreach {rule box} $errors {
            if {[dict exists $rules $rule]} {
                incr margin
                puts "margin: $cell: $rule below rule plus margin at [microns $box $offset] um"
            } else {
                incr kit
                puts "margin: $cell: $rule (a kit rule) at [microns $box $offset] um"
            }
            dict incr counts $rule
        }

        set largest ""
        set largest_area -1
        foreach box $contacts {
            lassign [microns $box $offset] left bottom right top
            set size "[format %.3f [expr {$right - $left}]] x [format %.3f [expr {$top - $bottom}]] um"
            puts "margin: $cell: contact area of $size at $left $bottom, larger than one cut"
            lassign $box left bottom right top
            set area [expr {($right - $left) * ($top - $bottom)}]
            if {$area > $largest_area} {
                set largest_area $area
                set largest $size
            }
        }
        if {$largest ne ""} {
            puts "margin: $cell: largest contact area $largest"
        }

        lappend results $cell $margin $kit [llength $contacts]
        if {$margin + $kit + [llength $contacts] > 0} {
            incr violating
        }
    }

    # Per cell
    puts [format "margin: %-28s %8s %8s %8s" cell margin kit contacts]
    foreach {cell margin kit contacts} $results {
        puts [format "margin: %-28s %8d %8d %8d" $cell $margin $kit $contacts]
    }

    # Per rule, where there are errors
    if {[dict size $counts] > 0} {
        puts [format "margin: %-28s %8s %8s" rule kind errors]
        dict for {rule count} $counts {
            set kind [expr {[dict exists $rules $rule] ? [lindex [dict get $rules $rule] 0] : "kit"}]
            puts [format "margin: %-28s %8s %8d" $rule $kind $count]
        }
    }
} message]

if {$status} {
    puts "margin: error: $message"
}
if {$asked >= 0} {
    puts "margin: $checked of $asked cells checked, $violating with violations"
}
if {$status || $checked != $asked || $violating > 0} {
    exit 1
}
exit 0
