# Terminals with one contact where two fit: magic ... contact_check.tcl RULES PENDING CELL.mag ...
# Run it from a scratch folder, because Magic leaves its side files in the
# working directory.

set script [info script]
set checked 0
set asked -1

# Magic units of magscale 1 2
set grid 0.005

# Layer families as Magic writes them
# A contact type belongs to the layer below and to li1 or met1 above.
set families {
    ndiff {ndiff ndiffc}
    pdiff {pdiff pdiffc}
    ptap  {psubdiff psubdiffcont}
    ntap  {nsubdiff nsubdiffcont}
    poly  {poly polycont}
    li1   {locali ndiffc pdiffc polycont psubdiffcont nsubdiffcont viali}
    met1  {metal1 viali}
}
set ngates {scnmos}
set pgates {scpmos scpmoshvt}
set licons {ndiffc pdiffc polycont psubdiffcont nsubdiffcont}
set passive {nwell pwell}

# Terminal kinds: region family, contact type, words for the report
set kinds {
    ndiff {ndiff ndiffc {n strip}}
    pdiff {pdiff pdiffc {p strip}}
    ptap  {ptap psubdiffcont {substrate tie}}
    ntap  {ntap nsubdiffcont {n-well tie}}
    gate  {poly polycont {gate pad}}
    mcon  {{} viali {li1-met1 connection}}
}

# Margin table
proc to_units {value what} {
    set units [expr {$value / $::grid}]
    if {abs($units - round($units)) > 1e-6} {
        error "$what is [format %.6g $value] um, off the $::grid um grid"
    }
    return [expr {int(round($units))}]
}

# Kit value plus margin in Magic units, or a kit size alone
proc rule_units {table shown rule kind} {
    if {$kind eq "size"} {
        if {[dict exists $table rules $rule]} {
            error "margin table $shown: row $rule has kind [lindex [dict get $table rules $rule] 0], where the contact checker takes it as a kit size"
        }
        if {![dict exists $table sizes $rule]} {
            error "margin table $shown has no kit size $rule"
        }
        return [to_units [lindex [dict get $table sizes $rule] 0] "margin table $shown: kit size $rule"]
    }
    if {[dict exists $table sizes $rule]} {
        error "margin table $shown: $rule is a kit size, where the contact checker takes it as $kind"
    }
    if {![dict exists $table rules $rule]} {
        error "margin table $shown has no row $rule"
    }
    lassign [dict get $table rules $rule] found kit margin
    if {$found ne $kind} {
        error "margin table $shown: row $rule has kind $found, where the contact checker takes it as $kind"
    }
    return [to_units [expr {$kit + $margin}] "margin table $shown: $rule plus margin"]
}

proc contact_rules {table shown} {
    set rules [dict create]
    foreach {name rule kind} {
        licon_size   licon.1              size
        licon_space  licon.2              spacing
        diff_all     licon.5a             enclosure
        tap_butting  licon.5b             spacing
        diff_one     licon.5c             enclosure
        tap_one      licon.7              enclosure
        poly_all     licon.8              enclosure
        poly_one     licon.8a             enclosure
        gate_pdiff   {licon.9 + psdm.5a}  spacing
        diff_gate    licon.11             spacing
        gate_diff    licon.14             spacing
        mcon_size    mcon.1               size
        mcon_space   mcon.2               spacing
        met1_all     met1.4               enclosure
        met1_one     met1.5               enclosure
    } {
        dict set rules $name [rule_units $table $shown $rule $kind]
    }
    return $rules
}

# Geometry of the cell as Magic holds it
# Magic writes its own copy, in which overlapping shapes are already
# composed and every tile is a plain rectangle.
proc read_layout {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel

    set known [concat $::ngates $::pgates $::passive]
    foreach {family types} $::families {
        lappend known {*}$types
    }

    set rects [dict create]
    set labels {}
    set section ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section ni {labels properties end} && $section ni $known} {
                error "layer $section is not known to the contact checker"
            }
            continue
        }
        switch -regexp -- $line {
            {^(magic|tech \S+|timestamp \d+)$} {
                continue
            }
            {^magscale (\d+) (\d+)$} {
                if {$line ne "magscale 1 2"} {
                    error "Magic wrote $line, where the checker takes magscale 1 2"
                }
                continue
            }
            {^use } {
                error "subcells are not read by the contact checker"
            }
        }
        switch -- $section {
            labels {
                if {[regexp {^flabel (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 text]
                        || [regexp {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 text]} {
                    lappend labels [list $layer [list $x1 $y1 $x2 $y2] $text]
                } elseif {![regexp {^port } $line]} {
                    error "unparsed label line in Magic's copy: $line"
                }
            }
            properties {}
            "" - end {
                error "unparsed line in Magic's copy: $line"
            }
            default {
                if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]
                        || $x1 >= $x2 || $y1 >= $y2} {
                    error "unparsed line in layer $section of Magic's copy: $line"
                }
                dict lappend rects $section [list $x1 $y1 $x2 $y2]
            }
        }
    }
    if {$section ne "end"} {
        error "Magic's copy ends before \"<< end >>\""
    }
    return [list $rects $labels]
}

proc layer_rects {rects types} {
    set found {}
    foreach type $types {
        if {[dict exists $rects $type]} {
            lappend found {*}[dict get $rects $type]
        }
    }
    return $found
}

# Rectangles that overlap or share an edge of some length
proc touching {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {$ax1 > $bx2 || $bx1 > $ax2 || $ay1 > $by2 || $by1 > $ay2} {
        return 0
    }
    set xgap [expr {$ax1 == $bx2 || $bx1 == $ax2}]
    set ygap [expr {$ay1 == $by2 || $by1 == $ay2}]
    return [expr {!($xgap && $ygap)}]
}

proc overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x1 >= $x2 || $y1 >= $y2} {
        return {}
    }
    return [list $x1 $y1 $x2 $y2]
}

# Groups of items joined by the test, as lists of indices
proc groups {items test} {
    set count [llength $items]
    set parent {}
    for {set index 0} {$index < $count} {incr index} {
        lappend parent $index
    }
    for {set first 0} {$first < $count} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            if {[{*}$test [lindex $items $first] [lindex $items $second]]} {
                set root1 [find_root $parent $first]
                set root2 [find_root $parent $second]
                if {$root1 != $root2} {
                    lset parent $root2 $root1
                }
            }
        }
    }
    set found [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend found [find_root $parent $index] $index
    }
    return [dict values $found]
}

proc find_root {parent index} {
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

proc components {rects} {
    groups $rects touching
}

proc bounding_box {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect rx1 ry1 rx2 ry2
        set x1 [expr {min($x1, $rx1)}]
        set y1 [expr {min($y1, $ry1)}]
        set x2 [expr {max($x2, $rx2)}]
        set y2 [expr {max($y2, $ry2)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Parts of the frame that the rectangles leave bare
proc complement {rects frame} {
    lassign $frame fx1 fy1 fx2 fy2
    set clipped {}
    set xs [list $fx1 $fx2]
    set ys [list $fy1 $fy2]
    foreach rect $rects {
        set part [overlap $rect $frame]
        if {$part ne ""} {
            lappend clipped $part
            lassign $part x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set bare {}
    foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
        foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
            set covered 0
            foreach part $clipped {
                lassign $part px1 py1 px2 py2
                if {$px1 <= $x1 && $x2 <= $px2 && $py1 <= $y1 && $y2 <= $py2} {
                    set covered 1
                    break
                }
            }
            if {!$covered} {
                lappend bare [list $x1 $y1 $x2 $y2]
            }
        }
    }
    return $bare
}

# Contact positions (lower left corners) that a shape rules out
# A contact of this size at (x, y), grown by gapx and gapy, must not reach
# into the shape.
proc ruled_out {shape size gapx gapy} {
    lassign $shape x1 y1 x2 y2
    list [expr {$x1 - $size - $gapx + 1}] [expr {$y1 - $size - $gapy + 1}] \
        [expr {$x2 + $gapx - 1}] [expr {$y2 + $gapy - 1}]
}

# Least free value of low..high on a line, given the ruled-out intervals
proc first_free {low high intervals} {
    set value $low
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval start end
        if {$start > $value} {
            break
        }
        set value [expr {max($value, $end + 1)}]
    }
    return [expr {$value <= $high ? $value : ""}]
}

# Free position with the least (or greatest) coordinate on one axis
# The extreme of the free set lies on the domain's edge or just past the
# edge of a ruled-out rectangle, so only those lines are tried.
proc extreme_position {domain ruled axis end} {
    if {$axis eq "x"} {
        set along 0
        set across 1
    } else {
        set along 1
        set across 0
    }
    set low [lindex $domain $along]
    set high [lindex $domain [expr {$along + 2}]]
    set across_low [lindex $domain $across]
    set across_high [lindex $domain [expr {$across + 2}]]

    set lines [list [expr {$end eq "least" ? $low : $high}]]
    foreach rect $ruled {
        set line [expr {$end eq "least" ? [lindex $rect [expr {$along + 2}]] + 1 : [lindex $rect $along] - 1}]
        if {$line >= $low && $line <= $high} {
            lappend lines $line
        }
    }
    set order [expr {$end eq "least" ? "-increasing" : "-decreasing"}]
    foreach line [lsort -integer $order -unique $lines] {
        set intervals {}
        foreach rect $ruled {
            if {[lindex $rect $along] <= $line && $line <= [lindex $rect [expr {$along + 2}]]} {
                lappend intervals [list [lindex $rect $across] [lindex $rect [expr {$across + 2}]]]
            }
        }
        set free [first_free $across_low $across_high $intervals]
        if {$free ne ""} {
            return [expr {$axis eq "x" ? [list $line $free] : [list $free $line]}]
        }
    }
    return {}
}

# Widest pair over several free sets, as {span first second}
# A rule that asks for enclosure in one direction gives one set per
# direction. Positions from different sets may pair up.
proc widest_pair {domains_and_ruled} {
    set points {}
    foreach {domain ruled} $domains_and_ruled {
        foreach axis {x y} {
            foreach end {least greatest} {
                set point [extreme_position $domain $ruled $axis $end]
                if {$point ne ""} {
                    lappend points $point
                }
            }
        }
    }
    set best {}
    foreach first $points {
        foreach second $points {
            set span [expr {max(abs([lindex $first 0] - [lindex $second 0]), abs([lindex $first 1] - [lindex $second 1]))}]
            if {$best eq "" || $span > [lindex $best 0]} {
                set best [list $span $first $second]
            }
        }
    }
    return $best
}

# Net names from labels on li1, met1 and poly
# A contact is one rectangle in two families, which joins them.
proc same_net {first second} {
    lassign $first family1 rect1
    lassign $second family2 rect2
    expr {$rect1 eq $rect2 || ($family1 eq $family2 && [touching $rect1 $rect2])}
}

proc net_names {rects labels} {
    set conductors {}
    foreach {family types} $::families {
        if {$family eq "poly"} {
            lappend types {*}$::ngates {*}$::pgates
        }
        foreach rect [layer_rects $rects $types] {
            lappend conductors [list $family $rect]
        }
    }

    set label_family {locali li1 metal1 met1 poly poly}
    set named {}
    foreach group [groups $conductors same_net] {
        set members [lmap index $group {lindex $conductors $index}]
        set names {}
        foreach label $labels {
            lassign $label layer box text
            if {![dict exists $label_family $layer]} {
                continue
            }
            foreach member $members {
                lassign $member family rect
                if {$family eq [dict get $label_family $layer] && [touching $rect $box]} {
                    lappend names $text
                    break
                }
            }
        }
        set name [expr {[llength $names] ? [join [lsort -unique $names] /] : "unnamed"}]
        foreach member $members {
            lappend named [list {*}$member $name]
        }
    }
    return $named
}

proc net_of {named family rect} {
    foreach entry $named {
        lassign $entry entry_family entry_rect name
        if {$entry_family eq $family && [touching $entry_rect $rect]} {
            return $name
        }
    }
    return unnamed
}

# Terminals of one kind, as {region contacts} per conductor region
proc terminals {rects kind} {
    lassign [dict get $::kinds $kind] family contact_type
    if {$kind eq "mcon"} {
        set region_rects {}
        set li1 [layer_rects $rects [dict get $::families li1]]
        set met1 [layer_rects $rects [dict get $::families met1]]
        foreach lower $li1 {
            foreach upper $met1 {
                set part [overlap $lower $upper]
                if {$part ne "" && $part ni $region_rects} {
                    lappend region_rects $part
                }
            }
        }
    } else {
        set region_rects [layer_rects $rects [dict get $::families $family]]
    }
    set contact_rects [layer_rects $rects $contact_type]

    set found {}
    foreach group [components $region_rects] {
        set region [lmap index $group {lindex $region_rects $index}]
        set contacts {}
        foreach contact $contact_rects {
            foreach rect $region {
                if {[overlap $contact $rect] ne ""} {
                    lappend contacts $contact
                    break
                }
            }
        }
        if {[llength $contacts] > 0} {
            lappend found [list $region $contacts]
        }
    }
    return $found
}

# Free positions for one contact in a terminal, as domain and ruled-out
# rectangles per enclosure direction
proc free_sets {rects kind region contacts rules bbox} {
    if {$kind eq "mcon"} {
        set size [dict get $rules mcon_size]
        set spacing [dict get $rules mcon_space]
    } else {
        set size [dict get $rules licon_size]
        set spacing [dict get $rules licon_space]
    }

    # Enclosing layer, enclosure all round and in one direction
    switch -- $kind {
        ndiff {
            set enclosing [layer_rects $rects [concat [dict get $::families ndiff] $::ngates]]
            set all [dict get $rules diff_all]
            set one [dict get $rules diff_one]
        }
        pdiff {
            set enclosing [layer_rects $rects [concat [dict get $::families pdiff] $::pgates]]
            set all [dict get $rules diff_all]
            set one [dict get $rules diff_one]
        }
        ptap - ntap {
            set enclosing [layer_rects $rects [dict get $::families $kind]]
            set all 0
            set one [dict get $rules tap_one]
        }
        gate {
            set enclosing [layer_rects $rects [dict get $::families poly]]
            set all [dict get $rules poly_all]
            set one [dict get $rules poly_one]
        }
        mcon {
            set enclosing [layer_rects $rects [dict get $::families met1]]
            set all [dict get $rules met1_all]
            set one [dict get $rules met1_one]
        }
    }

    # Shapes to keep clear of, with their spacing
    set clear {}
    set others [layer_rects $rects [expr {$kind eq "mcon" ? "viali" : $::licons}]]
    foreach other $others {
        if {$other ni $contacts} {
            lappend clear $other $spacing
        }
    }
    switch -- $kind {
        ndiff - pdiff {
            foreach gate [layer_rects $rects [concat $::ngates $::pgates]] {
                lappend clear $gate [dict get $rules diff_gate]
            }
        }
        ptap {
            foreach shape [layer_rects $rects [concat [dict get $::families ndiff] $::ngates]] {
                lappend clear $shape [dict get $rules tap_butting]
            }
        }
        ntap {
            foreach shape [layer_rects $rects [concat [dict get $::families pdiff] $::pgates]] {
                lappend clear $shape [dict get $rules tap_butting]
            }
        }
        gate {
            set pside [concat [dict get $::families pdiff] [dict get $::families ptap] $::pgates]
            foreach shape [layer_rects $rects [concat [dict get $::families ndiff] \
                    [dict get $::families ntap] $::ngates]] {
                lappend clear $shape [dict get $rules gate_diff]
            }
            foreach shape [layer_rects $rects $pside] {
                lappend clear $shape [expr {max([dict get $rules gate_diff], [dict get $rules gate_pdiff])}]
            }
        }
    }

    # Positions inside the region, and half a spacing in from the cell's
    # sides, so that a neighbour's own contacts still keep their spacing
    lassign [bounding_box $region] rx1 ry1 rx2 ry2
    lassign $bbox left bottom right top
    set half [expr {($spacing + 1) / 2}]
    set domain [list [expr {max($rx1, $left + $half)}] $ry1 \
        [expr {min($rx2, $right - $half) - $size}] [expr {$ry2 - $size}]]

    set reach [expr {max($all, $one) + 1}]
    set frame [list [expr {$rx1 - $reach}] [expr {$ry1 - $reach}] \
        [expr {$rx2 + $reach}] [expr {$ry2 + $reach}]]
    set outside [complement $region $frame]
    set bare [complement $enclosing $frame]

    set ruled {}
    foreach shape $outside {
        lappend ruled [ruled_out $shape $size 0 0]
    }
    if {$all > 0} {
        foreach shape $bare {
            lappend ruled [ruled_out $shape $size $all $all]
        }
    }
    foreach {shape gap} $clear {
        lappend ruled [ruled_out $shape $size $gap $gap]
    }

    set sets {}
    foreach direction {x y} {
        set directed $ruled
        foreach shape $bare {
            if {$direction eq "x"} {
                lappend directed [ruled_out $shape $size $one 0]
            } else {
                lappend directed [ruled_out $shape $size 0 $one]
            }
        }
        lappend sets $domain $directed
    }
    return [list $size $spacing $sets]
}

proc um {units} {
    format %.3f [expr {$units * $::grid}]
}

# Findings of one cell, as {key line} pairs, and its counts
proc check_cell {mag rules} {
    set cell [load_cell $mag]
    set bbox [property FIXED_BBOX]

    set copy [file normalize ${cell}_contact_copy.mag]
    file delete $copy
    save [file rootname $copy]
    if {![file isfile $copy]} {
        error "$cell: Magic wrote no copy of the cell"
    }
    lassign [read_layout $copy] rects labels
    file delete $copy

    set named [net_names $rects $labels]
    set short [regsub {^scsparefab__} $cell ""]
    set counts [dict create terminals 0 contacts 0 single 0]
    set findings {}
    set singles {}
    foreach kind {ndiff pdiff ptap ntap gate mcon} {
        lassign [dict get $::kinds $kind] family contact_type words
        foreach terminal [terminals $rects $kind] {
            lassign $terminal region contacts
            dict incr counts terminals
            set areas [llength [components $contacts]]
            dict incr counts contacts $areas
            if {$areas != 1} {
                continue
            }
            dict incr counts single

            lassign [free_sets $rects $kind $region $contacts $rules $bbox] size spacing sets
            set pair [widest_pair $sets]
            lassign [lindex $contacts 0] x1 y1 x2 y2
            set where [list [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]]]
            set net [net_of $named [expr {$kind eq "mcon" ? "met1" : "li1"}] [lindex $contacts 0]]
            set terminal "$words $net at ([join $where {, }]) um has 1 contact"
            set need [um [expr {$size + $spacing}]]

            if {$pair eq ""} {
                lappend singles "$terminal, and no place for one at rule plus margin"
                continue
            }
            lassign $pair span first second
            if {$span < $size + $spacing} {
                lappend singles "$terminal, and room for one only: centres at most [um $span] um apart\
                    where two need $need"
                continue
            }

            set half [expr {$size / 2.0}]
            set centres [lmap point [list $first $second] {
                string cat "([um [expr {[lindex $point 0] + $half}]], [um [expr {[lindex $point 1] + $half}]])"
            }]
            set axis [expr {abs([lindex $first 0] - [lindex $second 0]) == $span ? "x" : "y"}]
            lappend findings "plan:contact:$short:$kind:$net@[join $where ,]" "$terminal, and two fit with\
                centres [join $centres " and "] um, [um $span] um apart in $axis where two need $need"
        }
    }
    return [list $cell $counts $findings $singles]
}

# Magic exits 0 after a Tcl error, so every error ends here with exit 1
set unlisted 0
set listed 0
set stale 0
set status [catch {
    set here [file dirname [file normalize $script]]
    source [file join $here magic_common.tcl]
    source [file join $here margin_table.tcl]

    set arguments [script_arguments $script]
    if {[llength $arguments] < 3} {
        error "usage: magic ... contact_check.tcl RULES PENDING CELL.mag ..."
    }
    lassign $arguments margins pending
    set mags [lrange $arguments 2 end]
    set asked [llength $mags]

    set rules [contact_rules [read_margin_table $margins] [repository_path $margins]]
    set rows [dict filter [read_pending $pending] key plan:contact:*]
    set shown_pending [repository_path $pending]

    set found [dict create]
    set failed {}
    set passed {}
    foreach mag $mags {
        set cell [file rootname [file tail $mag]]
        if {[catch {check_cell $mag $rules} result]} {
            if {![string match "$cell: *" $result]} {
                set result "$cell: $result"
            }
            puts "contact_check: error: $result"
            lappend failed [regsub {^scsparefab__} $cell ""]
            continue
        }
        lassign $result cell counts findings singles
        puts "contact_check: $cell: [dict get $counts terminals] terminals, [dict get $counts contacts]\
            contacts, [dict get $counts single] with one contact, [expr {[llength $findings] / 2}] where two fit"
        foreach line $singles {
            puts "contact_check: $cell: $line"
        }
        foreach {key line} $findings {
            dict set found $key 1
            if {[dict exists $rows $key]} {
                puts "contact_check: $cell: $line; listed in $shown_pending as $key"
                incr listed
            } else {
                puts "contact_check: $cell: $line; not listed ($key)"
                incr unlisted
            }
        }
        lappend passed [regsub {^scsparefab__} $cell ""]
        incr checked
    }

    # A row is judged when its cell was checked in this run, or when the
    # library has no such cell, which no run would ever check. Rows of the
    # library's other cells wait for a run that holds them.
    set unjudged {}
    foreach key [dict keys $rows] {
        set short [lindex [split $key :] 2]
        set library_cell scsparefab__$short
        set drawn [file join $::repository_root cells $library_cell $library_cell.mag]
        if {[dict exists $found $key] || $short in $failed} {
            continue
        }
        if {$short in $passed} {
            puts "contact_check: stale row in $shown_pending: $key matches no terminal of this run"
        } elseif {[file isfile $drawn]} {
            lappend unjudged $key
            continue
        } else {
            puts "contact_check: stale row in $shown_pending: $key names a cell that is neither in this run nor in the library"
        }
        incr stale
    }
    if {[llength $unjudged] > 0} {
        puts "contact_check: [llength $unjudged] [expr {[llength $unjudged] == 1 ? "row" : "rows"}]\
            of cells outside this run not judged: [join $unjudged {, }]"
    }
} message]

if {$status} {
    puts "contact_check: error: $message"
}
if {$asked >= 0} {
    puts "contact_check: $checked of $asked cells checked, $listed listed and $unlisted unlisted\
        terminals with one contact where two fit, $stale stale rows"
}
if {$status || $checked != $asked || $unlisted > 0 || $stale > 0} {
    exit 1
}
exit 0
