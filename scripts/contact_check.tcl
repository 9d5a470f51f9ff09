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
    ndiff  {ndiff ndiffc}
    pdiff  {pdiff pdiffc}
    ndiode {ndiode ndiodec}
    ptap   {psubdiff psubdiffcont}
    ntap   {nsubdiff nsubdiffcont}
    poly   {poly polycont}
    li1    {locali ndiffc pdiffc ndiodec polycont psubdiffcont nsubdiffcont viali}
    met1  {metal1 viali via1}
}
set ngates {scnmos}
set pgates {scpmos scpmoshvt}
set licons {ndiffc pdiffc ndiodec polycont psubdiffcont nsubdiffcont}
set passive {nwell pwell}

# Layers of the array that make no terminal
# Magic writes metal1 under a via1 cut as via1, so via1 is read as met1
# above. Met2 is left out, and with it the joins that the straps make
# between rows, which only merge net names.
set ignored {metal2}

# Bin size for the spatial index, 1.28 um
# The flat array holds some 16000 rectangles, and pairwise tests over all
# of them took 14 minutes on it.
set bin_size 256

# Terminal kinds: region family, contact type, words for the report
set kinds {
    ndiff  {ndiff ndiffc {n strip}}
    pdiff  {pdiff pdiffc {p strip}}
    ndiode {ndiode ndiodec {diode}}
    ptap   {ptap psubdiffcont {substrate tie}}
    ntap   {ntap nsubdiffcont {n-well tie}}
    gate   {poly polycont {gate pad}}
    mcon   {{} viali {li1-met1 connection}}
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

    set known [concat $::ngates $::pgates $::passive $::ignored]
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
                error "Magic's copy still holds a subcell: $line"
            }
        }
        switch -- $section {
            labels {
                if {[regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 text]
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

# Spatial index: bin -> indices of the rectangles that reach into it
# Rectangles that share only an edge or a corner still share a bin.
proc spatial_index {rects} {
    set index [dict create]
    set number 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set bin_x2 [expr {$x2 / $::bin_size}]
        set bin_y2 [expr {$y2 / $::bin_size}]
        for {set bin_x [expr {$x1 / $::bin_size}]} {$bin_x <= $bin_x2} {incr bin_x} {
            for {set bin_y [expr {$y1 / $::bin_size}]} {$bin_y <= $bin_y2} {incr bin_y} {
                dict lappend index $bin_x,$bin_y $number
            }
        }
        incr number
    }
    return $index
}

# Indices of rectangles in the bins that the box reaches, in order
proc near {index box} {
    lassign $box x1 y1 x2 y2
    set found {}
    set bin_x2 [expr {$x2 / $::bin_size}]
    set bin_y2 [expr {$y2 / $::bin_size}]
    for {set bin_x [expr {$x1 / $::bin_size}]} {$bin_x <= $bin_x2} {incr bin_x} {
        for {set bin_y [expr {$y1 / $::bin_size}]} {$bin_y <= $bin_y2} {incr bin_y} {
            if {[dict exists $index $bin_x,$bin_y]} {
                lappend found {*}[dict get $index $bin_x,$bin_y]
            }
        }
    }
    lsort -integer -unique $found
}

proc grown {box by} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]
}

# Groups of items joined by the test, as lists of indices in order
# Only items whose boxes share a bin are tested.
proc groups {items boxes test} {
    set index [spatial_index $boxes]
    set parent {}
    set count [llength $items]
    for {set number 0} {$number < $count} {incr number} {
        lappend parent $number
    }
    set first 0
    foreach item $items box $boxes {
        foreach second [near $index $box] {
            if {$second > $first && [{*}$test $item [lindex $items $second]]} {
                set root1 [find_root parent $first]
                set root2 [find_root parent $second]
                if {$root1 != $root2} {
                    lset parent [expr {max($root1, $root2)}] [expr {min($root1, $root2)}]
                }
            }
        }
        incr first
    }
    set found [dict create]
    for {set number 0} {$number < $count} {incr number} {
        dict lappend found [find_root parent $number] $number
    }
    return [dict values $found]
}

# Root of an item, halving the path on the way
proc find_root {name number} {
    upvar 1 $name parent
    while {[set up [lindex $parent $number]] != $number} {
        set above [lindex $parent $up]
        lset parent $number $above
        set number $above
    }
    return $number
}

proc components {rects} {
    groups $rects $rects touching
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

proc net_names {rects labels instances} {
    set conductors {}
    set boxes {}
    foreach {family types} $::families {
        if {$family eq "poly"} {
            lappend types {*}$::ngates {*}$::pgates
        }
        foreach rect [layer_rects $rects $types] {
            lappend conductors [list $family $rect]
            lappend boxes $rect
        }
    }
    set group_of {}
    set number 0
    foreach group [groups $conductors $boxes same_net] {
        foreach member $group {
            dict set group_of $member $number
        }
        incr number
    }

    # Labels onto the groups they touch
    set index [spatial_index $boxes]
    set label_family {locali li1 metal1 met1 poly poly}
    set texts [dict create]
    foreach label $labels {
        lassign $label layer box text
        if {![dict exists $label_family $layer]} {
            continue
        }
        set touched {}
        foreach member [near $index $box] {
            lassign [lindex $conductors $member] family rect
            if {$family eq [dict get $label_family $layer] && [touching $rect $box]} {
                lappend touched [dict get $group_of $member]
            }
        }
        foreach group [lsort -integer -unique $touched] {
            dict lappend texts $group $text
        }
    }

    set names [dict map {group group_texts} $texts {net_name $group_texts $instances}]
    set named {}
    set member 0
    foreach conductor $conductors {
        set group [dict get $group_of $member]
        set name [expr {[dict exists $names $group] ? [dict get $names $group] : "unnamed"}]
        lappend named [list {*}$conductor $name]
        incr member
    }
    return [list $named $index]
}

# Name of a net from its label texts
# Magic prefixes the label of a subcell with its instance path on
# flattening (r0c0.scsparefab__inv_2_inv.Y). The labels nearest the top
# name the net, and where these differ only in their paths, as the rail
# labels of a row of tiles do, the paths are dropped.
proc net_name {texts instances} {
    set least ""
    set found {}
    foreach text [lsort -unique $texts] {
        set depth 0
        set leaf $text
        while {[regexp {^([^.]+)\.(.+)$} $leaf -> instance rest] && [dict exists $instances $instance]} {
            set leaf $rest
            incr depth
        }
        if {$least eq "" || $depth < $least} {
            set least $depth
            set found {}
        }
        if {$depth == $least} {
            lappend found $text $leaf
        }
    }
    set leaves [lsort -unique [dict values $found]]
    if {[llength $leaves] == 1 && [dict size $found] > 1} {
        return [lindex $leaves 0]
    }
    join [dict keys $found] /
}

proc net_of {nets family rect} {
    lassign $nets named index
    foreach number [near $index $rect] {
        lassign [lindex $named $number] entry_family entry_rect name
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
        set seen [dict create]
        set li1 [layer_rects $rects [dict get $::families li1]]
        set met1 [layer_rects $rects [dict get $::families met1]]
        set index [spatial_index $met1]
        foreach lower $li1 {
            foreach number [near $index $lower] {
                set part [overlap $lower [lindex $met1 $number]]
                if {$part ne "" && ![dict exists $seen $part]} {
                    dict set seen $part 1
                    lappend region_rects $part
                }
            }
        }
    } else {
        set region_rects [layer_rects $rects [dict get $::families $family]]
    }
    set contact_rects [layer_rects $rects $contact_type]

    set regions [components $region_rects]
    set group_of {}
    set number 0
    foreach group $regions {
        foreach member $group {
            dict set group_of $member $number
        }
        incr number
    }
    set index [spatial_index $region_rects]
    set contacts_of [dict create]
    foreach contact $contact_rects {
        set hit {}
        foreach member [near $index $contact] {
            if {[overlap $contact [lindex $region_rects $member]] ne ""} {
                lappend hit [dict get $group_of $member]
            }
        }
        foreach group [lsort -integer -unique $hit] {
            dict lappend contacts_of $group $contact
        }
    }

    set found {}
    set number 0
    foreach group $regions {
        if {[dict exists $contacts_of $number]} {
            set region [lmap member $group {lindex $region_rects $member}]
            lappend found [list $region [dict get $contacts_of $number]]
        }
        incr number
    }
    return $found
}

# Sizes and shapes that bound a contact of one kind, with their indices
proc kind_shapes {rects kind rules} {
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
        ndiode {
            set enclosing [layer_rects $rects [dict get $::families ndiode]]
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

    # Shapes to keep clear of, as shape, spacing and whether it is a contact
    set clear {}
    foreach other [layer_rects $rects [expr {$kind eq "mcon" ? "viali" : $::licons}]] {
        lappend clear [list $other $spacing 1]
    }
    switch -- $kind {
        ndiff - pdiff {
            foreach gate [layer_rects $rects [concat $::ngates $::pgates]] {
                lappend clear [list $gate [dict get $rules diff_gate] 0]
            }
        }
        ptap {
            foreach shape [layer_rects $rects [concat [dict get $::families ndiff] \
                    [dict get $::families ndiode] $::ngates]] {
                lappend clear [list $shape [dict get $rules tap_butting] 0]
            }
        }
        ntap {
            foreach shape [layer_rects $rects [concat [dict get $::families pdiff] $::pgates]] {
                lappend clear [list $shape [dict get $rules tap_butting] 0]
            }
        }
        gate {
            set pside [concat [dict get $::families pdiff] [dict get $::families ptap] $::pgates]
            foreach shape [layer_rects $rects [concat [dict get $::families ndiff] \
                    [dict get $::families ndiode] [dict get $::families ntap] $::ngates]] {
                lappend clear [list $shape [dict get $rules gate_diff] 0]
            }
            foreach shape [layer_rects $rects $pside] {
                lappend clear [list $shape [expr {max([dict get $rules gate_diff], [dict get $rules gate_pdiff])}] 0]
            }
        }
    }
    set widest 0
    foreach entry $clear {
        set widest [expr {max($widest, [lindex $entry 1])}]
    }

    dict create size $size spacing $spacing all $all one $one widest $widest \
        enclosing $enclosing enclosing_index [spatial_index $enclosing] \
        clear $clear clear_index [spatial_index [lmap entry $clear {lindex $entry 0}]]
}

# Free positions for one contact in a terminal, as domain and ruled-out
# rectangles per enclosure direction
proc free_sets {shapes region contacts bbox} {
    dict with shapes {}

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
    set nearby [lmap number [near $enclosing_index $frame] {lindex $enclosing $number}]
    set bare [complement $nearby $frame]

    set ruled {}
    foreach shape $outside {
        lappend ruled [ruled_out $shape $size 0 0]
    }
    if {$all > 0} {
        foreach shape $bare {
            lappend ruled [ruled_out $shape $size $all $all]
        }
    }

    # Only shapes that can rule out a place in the frame
    foreach number [near $clear_index [grown $frame [expr {$size + $widest}]]] {
        lassign [lindex $clear $number] shape gap contact
        if {!($contact && $shape in $contacts)} {
            lappend ruled [ruled_out $shape $size $gap $gap]
        }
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

# Instance names under a cell, as a dict
# Every subcell must come from its own file and must not have failed
# earlier in the run. Magic makes an empty cell for a .mag that it cannot
# read, and says so only while loading the first parent that uses it.
proc instance_names {cell} {
    set instances [dict create]
    set seen [list $cell]
    set waiting [list $cell]
    while {[llength $waiting] > 0} {
        set waiting [lassign $waiting parent]
        foreach name [cellname list childinst $parent] {
            dict set instances $name 1
        }
        foreach child [cellname list children $parent] {
            if {$child in $seen} {
                continue
            }
            lappend seen $child
            lappend waiting $child
            if {$child in $::failed_cells} {
                error "$cell: its subcell $child failed earlier in this run"
            }
            set held [held_file $child]
            if {$held eq "" || ![file isfile $held]} {
                error "$cell: its subcell $child was read from no file, so Magic holds it empty"
            }
        }
    }
    return $instances
}

# Flat copy of the cell in the window, as a new cell
# Flattening into a name that exists leaves that cell as it was, so the
# copy must have no children and the layers and paint box of the expanded
# tree.
proc flat_copy {cell} {
    set flat contact_flat_$cell
    if {[cellname list exists $flat] ne "0"} {
        error "$cell: cell $flat is already in Magic"
    }
    select top cell
    expand
    select area
    set layers [lsort [lindex [what -list] 0]]
    set box [select bbox]
    select clear
    unexpand

    flatten $flat
    load $flat
    select top cell
    select area
    set flat_layers [lsort [lindex [what -list] 0]]
    set flat_box [select bbox]
    select clear
    if {[cellname list window] ne $flat || [llength [cellname list children $flat]] > 0
            || [llength $flat_layers] == 0 || $flat_layers ne $layers || $flat_box ne $box} {
        error "$cell: flattening failed (layers $flat_layers in box $flat_box, where the cell has\
            $layers in $box)"
    }
    return $flat
}

# Findings of one cell, as {key line} pairs, and its counts
# Every cell is read through a flat copy. Saving the cell itself would
# rename it after the file, and a parent later in the run would then not
# find it.
proc check_cell {mag rules} {
    set cell [load_cell $mag]
    set bbox [property FIXED_BBOX]
    set instances [instance_names $cell]
    flat_copy $cell

    set copy [file normalize ${cell}_contact_copy.mag]
    file delete $copy
    save [file rootname $copy]
    set saved [cellname list window]
    load $cell
    cellname delete $saved
    if {![file isfile $copy]} {
        error "$cell: Magic wrote no copy of the cell"
    }
    lassign [read_layout $copy] rects labels
    file delete $copy

    set nets [net_names $rects $labels $instances]
    set short [regsub {^scsparefab__} $cell ""]
    set counts [dict create terminals 0 contacts 0 single 0]
    set findings {}
    set singles {}
    foreach kind {ndiff pdiff ndiode ptap ntap gate mcon} {
        lassign [dict get $::kinds $kind] family contact_type words
        set shapes [kind_shapes $rects $kind $rules]
        foreach terminal [terminals $rects $kind] {
            lassign $terminal region contacts
            dict incr counts terminals
            set areas [llength [components $contacts]]
            dict incr counts contacts $areas
            if {$areas != 1} {
                continue
            }
            dict incr counts single

            lassign [free_sets $shapes $region $contacts $bbox] size spacing sets
            set pair [widest_pair $sets]
            lassign [lindex $contacts 0] x1 y1 x2 y2
            set where [list [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]]]
            set net [net_of $nets [expr {$kind eq "mcon" ? "met1" : "li1"}] [lindex $contacts 0]]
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
set failed_cells {}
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

    # Terminals with room for one contact only go to a report in the working
    # folder, as the array alone holds about 500 of them
    set report [file normalize single_contacts.txt]
    file delete $report
    set single_lines {}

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
            lappend failed_cells $cell
            lappend failed [regsub {^scsparefab__} $cell ""]
            continue
        }
        lassign $result cell counts findings singles
        puts "contact_check: $cell: [dict get $counts terminals] terminals, [dict get $counts contacts]\
            contacts, [dict get $counts single] with one contact, [expr {[llength $findings] / 2}] where two fit"
        foreach line $singles {
            lappend single_lines "$cell: $line"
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
    # library's other cells wait for a run that holds them. The tile and
    # the array count as the library's by their schematics in tiles/,
    # because the array's layout exists only once it is built.
    set channel [open $report w]
    puts $channel "# Terminals with one contact and no room for a second, from scripts/contact_check.tcl"
    foreach line $single_lines {
        puts $channel $line
    }
    close $channel
    if {[llength $single_lines] > 0} {
        puts "contact_check: [llength $single_lines] terminals with one contact and no room for a second\
            are listed in [repository_path $report]"
    }

    set unjudged {}
    foreach key [dict keys $rows] {
        set short [lindex [split $key :] 2]
        set library_cell scsparefab__$short
        set drawn [file join $::repository_root cells $library_cell $library_cell.mag]
        set block [file join $::repository_root tiles $library_cell.cdl]
        if {[dict exists $found $key] || $short in $failed} {
            continue
        }
        if {$short in $passed} {
            puts "contact_check: stale row in $shown_pending: $key matches no terminal of this run"
        } elseif {[file isfile $drawn] || [file isfile $block]} {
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
