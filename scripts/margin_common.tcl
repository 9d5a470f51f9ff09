# Raised-rule DRC shared by margin_check.tcl and margin_pairs.tcl, sourced inside Magic

# Rules that the checkers raise, each of which needs its row in the margin table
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

# Margin table, pending rows, kit sizes and the raised tech, loaded into Magic
# Prints what it finds and returns the table's rules and the contact types.
proc load_raised_tech {kit_tech table_file pending_file outdir} {
    set kit_tech [file normalize $kit_tech]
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
    puts $listing "# Written by [repository_path $::script]: the table's rules as raised in [file tail $copy]"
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

    return [dict create rules $rules contact_types [contact_types $copy]]
}

# Internal units to um, x relative to an offset in the row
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

# Cells abutted left to right on their fixed boxes in a new cell
# Members are cell and orientation pairs, N as drawn and FN mirrored about
# the vertical axis. Returns the left edge of each member. Each instance is
# checked where Magic put it, as getcell takes its reference point in the
# child's own coordinates.
proc abut_row {label row members} {
    set boxes [dict create]
    foreach {cell orientation} $members {
        dict set boxes $cell [fixed_bbox $cell]
    }
    if {[cellname list exists $row]} {
        error "$label: cell $row is already in Magic"
    }
    cellname create $row
    load $row
    box values 0 0 0 0

    set x 0
    set lefts {}
    foreach {cell orientation} $members {
        lassign [dict get $boxes $cell] left bottom right top
        switch -- $orientation {
            N {
                getcell $cell child $left $bottom parent $x 0
                set placed 0
            }
            FN {
                getcell $cell h child $right $bottom parent $x 0
                set placed 0h
            }
            default {
                error "$label: orientation $orientation is neither N nor FN"
            }
        }
        set width [expr {$right - $left}]
        set wanted [list $x 0 [expr {$x + $width}] [expr {$top - $bottom}]]
        set abutment [instance list abutment]
        if {[instance orientation] ne $placed || $abutment ne $wanted} {
            error "$label: $cell $orientation was placed at $abutment in orientation\
                [instance orientation], not at $wanted in $placed"
        }
        select clear
        lappend lefts $x
        incr x $width
    }

    set cells [lsort -unique [dict keys $boxes]]
    if {[lsort [cellname list children $row]] ne $cells} {
        error "$label: the row holds [cellname list children $row]"
    }
    return $lefts
}

# Flat copy of the cell in the window, checked for paint over its whole box
# Flattening into a name that exists leaves that cell as it was.
proc flatten_row {label flat} {
    if {[cellname list exists $flat]} {
        error "$label: cell $flat is already in Magic"
    }
    select top cell
    set row_box [box values]
    flatten $flat
    load $flat

    select top cell
    select area
    set paint [lindex [what -list] 0]
    set flat_box [box values]
    select clear
    if {[cellname list window] ne $flat || [llength [cellname list children $flat]] > 0
            || [llength $paint] == 0 || $flat_box ne $row_box} {
        error "$label: flattening its row failed ([llength $paint] layers, box $flat_box, row $row_box)"
    }
    return $flat
}

# DRC errors of a flat cell, as rule and joined error area
# Magic marks one violation with several error tiles, which are joined.
# An error whose message names no rule keeps its whole message.
proc drc_errors {flat} {
    load $flat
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
    load $flat
    select top cell
    select area [join [lsort -unique [dict values $types]] ,]
    set saved [file join $outdir contacts_$flat]
    file delete $saved.mag
    select save $saved
    select clear
    if {![file isfile $saved.mag]} {
        error "Magic did not save the contacts of $flat"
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
        foreach box [join_boxes [touching_or_large $boxes $cut]] {
            lassign $box left bottom right top
            if {$right - $left > $cut || $top - $bottom > $cut} {
                lappend large $box
            }
        }
    }
    return $large
}

# Boxes that touch another along an edge or overlap it, or are larger than
# the size on their own
# A placed block holds thousands of single cuts, which join_boxes would
# compare pair by pair, so the boxes that join nothing are left out first.
proc touching_or_large {boxes size} {
    set boxes [lsort -integer -index 0 $boxes]
    set count [llength $boxes]
    set kept [lrepeat $count 0]
    for {set one 0} {$one < $count} {incr one} {
        lassign [lindex $boxes $one] l1 b1 r1 t1
        if {$r1 - $l1 > $size || $t1 - $b1 > $size} {
            lset kept $one 1
        }
        for {set two [expr {$one + 1}]} {$two < $count} {incr two} {
            lassign [lindex $boxes $two] l2 b2 r2 t2
            if {$l2 > $r1} {
                break
            }
            set across [expr {min($r1, $r2) - $l2}]
            set along [expr {min($t1, $t2) - max($b1, $b2)}]
            if {$along >= 0 && ($across > 0 || $along > 0)} {
                lset kept $one 1
                lset kept $two 1
            }
        }
    }
    set touching {}
    foreach box $boxes flag $kept {
        if {$flag} {
            lappend touching $box
        }
    }
    return $touching
}

# Prints the DRC errors and large contact areas of one row under its label,
# with x from the offset, and counts the errors per rule in the named dict.
# Returns the numbers of margin errors, kit errors and contact areas.
proc report_findings {label errors contacts rules offset counts_name} {
    upvar 1 $counts_name counts
    set margin 0
    set kit 0
    foreach {rule box} $errors {
        if {[dict exists $rules $rule]} {
            incr margin
            puts "margin: $label: $rule below rule plus margin at [microns $box $offset] um"
        } else {
            incr kit
            puts "margin: $label: $rule (a kit rule) at [microns $box $offset] um"
        }
        dict incr counts $rule
    }

    set largest ""
    set largest_area -1
    foreach box $contacts {
        lassign [microns $box $offset] left bottom right top
        set size "[format %.3f [expr {$right - $left}]] x [format %.3f [expr {$top - $bottom}]] um"
        puts "margin: $label: contact area of $size at $left $bottom, larger than one cut"
        lassign $box left bottom right top
        set area [expr {($right - $left) * ($top - $bottom)}]
        if {$area > $largest_area} {
            set largest_area $area
            set largest $size
        }
    }
    if {$largest ne ""} {
        puts "margin: $label: largest contact area $largest"
    }
    return [list $margin $kit [llength $contacts]]
}

# Errors per rule, where there are any
proc print_rule_counts {counts rules} {
    if {[dict size $counts] == 0} {
        return
    }
    puts [format "margin: %-28s %8s %8s" rule kind errors]
    dict for {rule count} $counts {
        set kind [expr {[dict exists $rules $rule] ? [lindex [dict get $rules $rule] 0] : "kit"}]
        puts [format "margin: %-28s %8s %8d" $rule $kind $count]
    }
}
