# Margin table, pending list and the raised tech copy; plain Tcl

# Path for messages, relative to the repository inside the Magic scripts
proc shown_path {path} {
    if {[info commands repository_path] ne ""} {
        return [repository_path $path]
    }
    return $path
}

# Table rows as a dict: rules {rule {kind kit margin what} ...},
# sizes {rule {kit what} ...}, unmet {name reason row ...}
# The table is sourced in its own interpreter so that it cannot touch ours.
proc read_margin_table {path} {
    set shown [shown_path $path]
    if {![file isfile $path]} {
        error "margin table $shown is missing"
    }
    set sandbox [interp create -safe]
    try {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[catch {$sandbox eval $text} message]} {
            error "margin table $shown does not read as Tcl: $message"
        }
        foreach name {margin_rules kit_sizes unmet_margins} {
            if {![$sandbox eval [list info exists $name]]} {
                error "margin table $shown does not set $name"
            }
        }
        set rows [$sandbox eval {set margin_rules}]
        set size_rows [$sandbox eval {set kit_sizes}]
        set unmet [$sandbox eval {set unmet_margins}]
    } finally {
        interp delete $sandbox
    }

    # Raised rules
    if {[catch {llength $rows}] || [llength $rows] == 0 || [llength $rows] % 5 != 0} {
        error "margin table $shown: margin_rules is not a list of rows of rule, kind, kit, margin and what"
    }
    set rules [dict create]
    foreach {rule kind kit margin what} $rows {
        if {[dict exists $rules $rule]} {
            error "margin table $shown: $rule is listed twice"
        }
        if {$kind ni {spacing enclosure}} {
            error "margin table $shown: $rule has kind \"$kind\", not spacing or enclosure"
        }
        foreach {label value} [list kit $kit margin $margin] {
            if {![positive_um $value]} {
                error "margin table $shown: $rule has $label \"$value\", not a positive number of um"
            }
        }
        dict set rules $rule [list $kind $kit $margin $what]
    }

    # Sizes, never raised
    if {[catch {llength $size_rows}] || [llength $size_rows] % 3 != 0} {
        error "margin table $shown: kit_sizes is not a list of rows of rule, kit and what"
    }
    set sizes [dict create]
    foreach {rule kit what} $size_rows {
        if {[dict exists $sizes $rule]} {
            error "margin table $shown: kit size $rule is listed twice"
        }
        if {[dict exists $rules $rule]} {
            error "margin table $shown: $rule is both a kit size and a rule to raise"
        }
        if {![positive_um $kit]} {
            error "margin table $shown: kit size $rule has kit \"$kit\", not a positive number of um"
        }
        dict set sizes $rule [list $kit $what]
    }

    if {[catch {llength $unmet}] || [llength $unmet] % 3 != 0} {
        error "margin table $shown: unmet_margins is not a list of rows of name, reason and pending row"
    }
    foreach {name reason row} $unmet {
        if {$reason eq "" || $row eq ""} {
            error "margin table $shown: unmet margin $name has no reason or no pending row"
        }
    }
    return [dict create rules $rules sizes $sizes unmet $unmet]
}

proc positive_um {value} {
    expr {[regexp {^[0-9]+(\.[0-9]+)?$} $value] && $value > 0}
}

# Rows of a pending list as key -> reason
proc read_pending {path} {
    set shown [shown_path $path]
    if {![file isfile $path]} {
        error "pending list $shown is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set rows [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "pending list $shown: row without a reason: $line"
        }
        if {[dict exists $rows $key]} {
            error "pending list $shown lists $key twice"
        }
        dict set rows $key $reason
    }
    return $rows
}

# Rule name of a DRC statement: the last parentheses in its message
proc rule_name {statement} {
    if {[regexp {\(([^()]*)\)"?\s*$} $statement -> name]} {
        return $name
    }
    return ""
}

# Where the distances sit in each kind of DRC statement, by word
# edge4way has a corner distance besides its distance, and both grow.
set raisable {
    spacing     {kind spacing   words 3}
    cifspacing  {kind spacing   words 3}
    widespacing {kind spacing   words 4}
    edge4way    {kind spacing   words {3 6}}
    surround    {kind enclosure words 3}
}

# Lines of a Magic tech file and its DRC statements, each as first line,
# last line and text with its continuation lines joined. Distances in
# Magic's sky130A DRC section are in nm (scalefactor 10 on a 10 nm lambda),
# which the kit column confirms.
proc drc_statements {tech} {
    if {![file isfile $tech]} {
        error "tech file [shown_path $tech] is missing"
    }
    set channel [open $tech r]
    set lines [split [read $channel] \n]
    close $channel

    # DRC section
    set first [lsearch -regexp $lines {^drc\s*$}]
    if {$first < 0} {
        error "tech file [shown_path $tech] has no drc section"
    }
    set last [lsearch -regexp -start $first $lines {^end\s*$}]
    if {$last < 0} {
        error "tech file [shown_path $tech] has no end to its drc section"
    }
    set scale [lsearch -regexp -inline [lrange $lines $first $last] {^\s*scalefactor\s}]
    if {[lindex $scale 1] ne "10"} {
        error "tech file [shown_path $tech]: the drc section's scalefactor is \"[lindex $scale 1]\", not 10 (nm)"
    }

    set statements {}
    set index $first
    while {$index < $last} {
        set start $index
        set text [lindex $lines $index]
        while {[string index $text end] eq "\\" && $index + 1 < $last} {
            incr index
            set text "[string range $text 0 end-1] [string trim [lindex $lines $index]]"
        }
        lappend statements $start $index $text
        incr index
    }
    return [list $lines $statements]
}

# Checks each kit size against the tech's width statements of its rule,
# which must all give the table's value. Returns rule -> number of statements.
proc check_kit_sizes {tech sizes} {
    lassign [drc_statements $tech] lines statements
    set found [dict create]
    foreach {start end text} $statements {
        set rule [rule_name $text]
        if {[string index [string trim $text] 0] eq "#" || ![dict exists $sizes $rule]} {
            continue
        }
        set line [expr {$start + 1}]
        set words [regexp -all -inline {\S+} [lindex [split $text \"] 0]]
        if {[lindex $words 0] ne "width"} {
            error "tech file [shown_path $tech] line $line: kit size $rule is a [lindex $words 0] statement, not a width"
        }
        set value [lindex $words 2]
        if {![string is integer -strict $value]} {
            error "tech file [shown_path $tech] line $line: $rule has \"$value\" where its width should be"
        }
        dict lappend found $rule $value
    }

    set counts [dict create]
    dict for {rule row} $sizes {
        set kit [lindex $row 0]
        if {![dict exists $found $rule]} {
            error "kit size $rule of the margin table is not in tech file [shown_path $tech]"
        }
        set values [lsort -integer -unique [dict get $found $rule]]
        if {$values ne [list [expr {round($kit * 1000)}]]} {
            error "kit size $rule: the margin table gives $kit um, and tech file [shown_path $tech] has [join $values {, }] nm"
        }
        dict set counts $rule [llength [dict get $found $rule]]
    }
    return $counts
}

# Writes a copy of a Magic tech file with every DRC statement of each table
# rule raised by the rule's margin.
# Returns rule -> list of "line N: old -> new" in table order.
proc write_raised_tech {tech copy rules} {
    global raisable
    lassign [drc_statements $tech] lines statements

    set changes [dict create]
    dict for {rule row} $rules {
        dict set changes $rule {}
    }
    set found [dict create]
    foreach {start end text} $statements {
        set rule [rule_name $text]
        if {[string index [string trim $text] 0] eq "#" || ![dict exists $rules $rule]} {
            continue
        }
        lassign [dict get $rules $rule] kind kit margin
        set line [expr {$start + 1}]
        if {![regexp {^(\s*)([^"]*?)\s*(".*)$} $text -> indent body message]} {
            error "tech file [shown_path $tech] line $line: cannot read the $rule statement"
        }
        set words [regexp -all -inline {\S+} $body]
        set keyword [lindex $words 0]
        if {![dict exists $raisable $keyword]} {
            error "tech file [shown_path $tech] line $line: $rule is a $keyword statement, which has no $kind distance to raise"
        }
        if {[dict get $raisable $keyword kind] ne $kind} {
            error "tech file [shown_path $tech] line $line: $rule is a $keyword statement, but the table calls it $kind"
        }
        set step [expr {round($margin * 1000)}]
        set old {}
        set new {}
        foreach position [dict get $raisable $keyword words] {
            set value [lindex $words $position]
            if {![string is integer -strict $value]} {
                error "tech file [shown_path $tech] line $line: $rule has \"$value\" where its distance should be"
            }
            if {$value == 0 && $position != [lindex [dict get $raisable $keyword words] 0]} {
                continue
            }
            lappend old $value
            lappend new [expr {$value + $step}]
            lset words $position [expr {$value + $step}]
        }
        dict lappend found $rule [lindex $old 0]
        dict lappend changes $rule "line $line: $keyword [join $old /] -> [join $new /]"

        # One joined line in place of the statement
        lset lines $start "$indent[join $words] $message"
        for {set blank [expr {$start + 1}]} {$blank <= $end} {incr blank} {
            lset lines $blank ""
        }
    }

    # Every rule found, at the value that the table gives
    dict for {rule row} $rules {
        lassign $row kind kit
        if {![dict exists $found $rule]} {
            error "rule $rule of the margin table is not in tech file [shown_path $tech]"
        }
        set values [lsort -integer -unique [dict get $found $rule]]
        if {[expr {round($kit * 1000)}] ni $values} {
            error "rule $rule: the margin table gives kit $kit um, and tech file [shown_path $tech] has [join $values {, }] nm"
        }
    }

    set channel [open $copy w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $changes
}

# Statements of a tech file as {section words} pairs, comments and blank lines dropped
proc tech_statements {lines} {
    set statements {}
    set section ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $words] == 0} {
            continue
        }
        if {$section eq "" && [llength $words] == 1} {
            set section [lindex $words 0]
            continue
        }
        if {[lindex $words 0] eq "end"} {
            set section ""
            continue
        }
        lappend statements $section $words
    }
    return $statements
}

# Contact types that join li1 to what is below or above it (licon and mcon),
# with every alias that the types section gives them
proc contact_types {tech} {
    set channel [open $tech r]
    set statements [tech_statements [split [read $channel] \n]]
    close $channel

    set contacts {}
    foreach {section words} $statements {
        if {$section eq "contact" && "locali" in [lrange $words 1 end]} {
            lappend contacts [lindex $words 0]
        }
    }

    set types [dict create]
    foreach {section words} $statements {
        if {$section eq "types" && [llength $words] == 2} {
            set names [split [lindex $words 1] ,]
            foreach name $names {
                if {$name in $contacts} {
                    foreach alias $names {
                        dict set types $alias [lindex $contacts [lsearch -exact $contacts $name]]
                    }
                }
            }
        }
    }
    if {[llength $contacts] == 0 || ![dict exists $types mcon]} {
        error "tech file [shown_path $tech]: no licon or mcon contact types found"
    }
    return $types
}

# Bounding boxes of groups of boxes that overlap or share an edge
# Boxes that meet only at a corner stay apart. Sorted by left, then bottom.
proc join_boxes {boxes} {
    set count [llength $boxes]
    set group [lsearch -all $boxes *]
    for {set one 0} {$one < $count} {incr one} {
        lassign [lindex $boxes $one] l1 b1 r1 t1
        for {set two [expr {$one + 1}]} {$two < $count} {incr two} {
            lassign [lindex $boxes $two] l2 b2 r2 t2
            set across [expr {min($r1, $r2) - max($l1, $l2)}]
            set along [expr {min($t1, $t2) - max($b1, $b2)}]
            if {$across < 0 || $along < 0 || ($across == 0 && $along == 0)} {
                continue
            }
            set from [lindex $group $two]
            set to [lindex $group $one]
            set group [lmap member $group {expr {$member == $from ? $to : $member}}]
        }
    }
    set joined [dict create]
    foreach box $boxes member $group {
        lassign $box left bottom right top
        if {[dict exists $joined $member]} {
            lassign [dict get $joined $member] l b r t
            set left [expr {min($left, $l)}]
            set bottom [expr {min($bottom, $b)}]
            set right [expr {max($right, $r)}]
            set top [expr {max($top, $t)}]
        }
        dict set joined $member [list $left $bottom $right $top]
    }
    return [lsort -integer -index 0 [lsort -integer -index 1 [dict values $joined]]]
}
