source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit_tech [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
set cases tests/cases/margin

# Runs the margin checker from a scratch folder
# Returns its exit code and the lines it prints. Options replace the kit's
# tech (-tech), the table (-table), the pending list (-pending) and the tap.
proc check {name mags args} {
    set settings [dict merge [dict create \
        -tech $::kit_tech \
        -table rules/margins.tcl \
        -pending signoff/pending \
        -tap cells/scsparefab__tap_1/scsparefab__tap_1.mag] $args]
    set folder [scratch margin-$name]
    lassign [run_magic $folder scripts/margin_check.tcl \
        [dict get $settings -tech] [dict get $settings -table] [dict get $settings -pending] \
        $folder/out [dict get $settings -tap] {*}$mags] code output
    return [list $code [lines_with margin: $output]]
}

# One case cell: exit code, its finding lines, its table row and the summary
proc check_case {name} {
    set cell scsparefab__$name
    lassign [check $name [list $::cases/$cell.mag]] code lines
    set row [lsearch -inline -regexp $lines "^margin: $cell\\s+\\d"]
    list $code [lsearch -all -inline -glob $lines "margin: $cell: *"] [regexp -all -inline {\S+} $row] [lindex $lines end]
}

proc table_rules {} {
    set sandbox [interp create -safe]
    $sandbox eval [exec cat rules/margins.tcl]
    set rules [$sandbox eval {set margin_rules}]
    interp delete $sandbox
    return $rules
}

# Library as drawn
set drawn [lmap cell [listed_cells] {string cat cells/$cell/$cell.mag}]
lassign [check library [concat $drawn tiles/scsparefab__tile.mag]] library_code library_lines
set checked [expr {[llength $drawn] + 1}]

test margin-1.1 {every listed cell and the spare tile meet rule plus margin between taps} -body {
    list $library_code [lindex $library_lines end]
} -result [list 0 "margin: $checked of $checked cells checked, 0 with violations"]

test margin-1.2 {no margin of the table is reported unmet} -body {
    lsearch -all -inline -glob $library_lines "margin: * margin unmet*"
} -result {}

test margin-1.3 {every rule of the table is raised} -body {
    regexp -inline {\d+ rules raised} [lsearch -inline -glob $library_lines "margin: * rules raised *"]
} -result [list "[expr {[llength [table_rules]] / 5}] rules raised"]

test margin-1.4 {the tech copy holds the raised values and the kit's others} -body {
    set channel [open build/tests/margin/margin-library/out/sky130A.tech r]
    set text [read $channel]
    close $channel
    foreach {pattern} {
        {spacing \*locali,rli \*locali,rli,\*obsli (\d+) .*\(li\.3\)}
        {spacing ndc,pdc scnfet,scpfet,scpfethvt (\d+) .*\(licon\.11\)}
        {surround mcon/m1 \*met1 (\d+) absence_illegal .*\(met1\.4\)}
        {edge4way \*psd \*ndiff (\d+) \S+ \*psd (\d+) .*\(poly\.6\)}
        {widespacing allm1 (\d+) \S+ (\d+) .*\(met1\.3b\)}
        {overhang \*poly allfetsstd,allfetsspecial (\d+) .*\(poly\.8\)}
        {width \*li (\d+) .*\(li\.1\)}
        {width pc/li\s+(\d+) .*\(licon\.1\)}
        {width mcon/m1 (\d+) .*\(mcon\.1\)}
    } {
        lappend values {*}[lrange [regexp -inline -line $pattern $text] 1 end]
    }
    set values
} -result {190 70 40 320 320 3005 300 130 170 170 170}

test margin-1.5 {the kit sizes are found in the tech and not raised} -body {
    lsearch -all -inline -glob $library_lines "margin: kit size *"
} -result {{margin: kit size licon.1 0.17 um, as on 13 width lines of the tech, not raised} {margin: kit size mcon.1 0.17 um, as on 1 width line of the tech, not raised}}

# Just past each limit
test margin-2.1 {li1 at 0.19 um, li.3 plus margin, passes} -body {
    check_case li_margin
} -result {0 {} {margin: scsparefab__li_margin 0 0 0} {margin: 1 of 1 cells checked, 0 with violations}}

test margin-2.2 {li1 at 0.185 um, one grid step closer, fails li.3} -body {
    check_case li_short
} -result {1 {{margin: scsparefab__li_short: li.3 below rule plus margin at 0.365 1.000 0.370 1.340 um} {margin: scsparefab__li_short: li.3 below rule plus margin at 0.555 1.000 0.560 1.340 um}} {margin: scsparefab__li_short 2 0 0} {margin: 1 of 1 cells checked, 1 with violations}}

test margin-2.9 {a block is checked alone at its own place, with li1 one step short} -body {
    check_case li_short_block
} -result {1 {{margin: scsparefab__li_short_block: li.3 below rule plus margin at 0.365 1.000 0.370 1.340 um} {margin: scsparefab__li_short_block: li.3 below rule plus margin at 0.555 1.000 0.560 1.340 um}} {margin: scsparefab__li_short_block 2 0 0} {margin: 1 of 1 cells checked, 1 with violations}}

test margin-2.3 {met1 enclosing mcon by 0.04 um, met1.4 plus margin, passes} -body {
    check_case met1_margin
} -result {0 {} {margin: scsparefab__met1_margin 0 0 0} {margin: 1 of 1 cells checked, 0 with violations}}

test margin-2.4 {met1 enclosing mcon by 0.035 um on one side fails met1.4} -body {
    check_case met1_short
} -result {1 {{margin: scsparefab__met1_short: met1.4 below rule plus margin at 0.300 1.000 0.305 1.170 um}} {margin: scsparefab__met1_short 1 0 0} {margin: 1 of 1 cells checked, 1 with violations}}

test margin-2.5 {an error of a kit rule outside the table counts and fails} -body {
    check_case li_narrow
} -result {1 {{margin: scsparefab__li_narrow: li.1 (a kit rule) at 0.365 1.000 0.370 1.400 um}} {margin: scsparefab__li_narrow 0 1 0} {margin: 1 of 1 cells checked, 1 with violations}}

# Contact areas
test margin-3.1 {a merged 0.17 x 0.51 um contact area fails} -body {
    check_case merged_contact
} -result {1 {{margin: scsparefab__merged_contact: contact area of 0.170 x 0.510 um at 0.300 1.000, larger than one cut} {margin: scsparefab__merged_contact: largest contact area 0.170 x 0.510 um}} {margin: scsparefab__merged_contact 0 0 1} {margin: 1 of 1 cells checked, 1 with violations}}

test margin-3.2 {of two unequal merged contacts the larger is named, on either side} -body {
    lmap name {merged_larger_left merged_larger_right} {
        lassign [check_case $name] code lines
        list $code [lsearch -inline -glob $lines "*largest*"]
    }
} -result {{1 {margin: scsparefab__merged_larger_left: largest contact area 0.170 x 0.510 um}} {1 {margin: scsparefab__merged_larger_right: largest contact area 0.170 x 0.510 um}}}

test margin-3.3 {a merged diffusion contact area fails too} -body {
    check_case merged_licon
} -result {1 {{margin: scsparefab__merged_licon: contact area of 0.170 x 0.340 um at 0.315 1.650, larger than one cut} {margin: scsparefab__merged_licon: largest contact area 0.170 x 0.340 um}} {margin: scsparefab__merged_licon 0 0 1} {margin: 1 of 1 cells checked, 1 with violations}}

# Missing or garbled input
test margin-4.1 {a missing tech file fails} -body {
    lassign [check no-tech [list $cases/scsparefab__li_margin.mag] -tech build/tests/margin/absent.tech] code lines
    list $code [lsearch -inline -glob $lines "margin: error: *"] [lindex $lines end]
} -result {1 {margin: error: tech file build/tests/margin/absent.tech is missing} {margin: 0 of 1 cells checked, 0 with violations}}

test margin-4.2 {a missing .mag fails} -body {
    lassign [check no-mag [list build/tests/margin/margin-no-mag/scsparefab__absent.mag]] code lines
    list $code [lsearch -inline -glob $lines "margin: error: *"] [lindex $lines end]
} -result {1 {margin: error: scsparefab__absent: build/tests/margin/margin-no-mag/scsparefab__absent.mag is missing} {margin: 0 of 1 cells checked, 0 with violations}}

test margin-4.3 {a garbled .mag fails} -body {
    lassign [check garbled-mag [list tests/cases/garbled/scsparefab__garbled.mag $cases/scsparefab__li_margin.mag]] code lines
    list $code [lsearch -inline -glob $lines "margin: error: *"] [lindex $lines end]
} -result {1 {margin: error: scsparefab__garbled: tests/cases/garbled/scsparefab__garbled.mag is not a Magic layout (its first line is not "magic")} {margin: 1 of 2 cells checked, 0 with violations}}

test margin-4.4 {a table rule that the tech lacks fails} -body {
    lassign [check unknown-rule [list $cases/scsparefab__li_margin.mag] -table $cases/unknown_rule.tcl] code lines
    list $code [lsearch -inline -glob $lines "margin: error: *"]
} -result [list 1 "margin: error: rule li.99 of the margin table is not in tech file [file normalize $kit_tech]"]

test margin-4.5 {a table kit value that the tech does not have fails} -body {
    lassign [check wrong-kit [list $cases/scsparefab__li_margin.mag] -table $cases/wrong_kit.tcl] code lines
    list $code [lsearch -inline -glob $lines "margin: error: *"]
} -result [list 1 "margin: error: rule li.3: the margin table gives kit 0.18 um, and tech file [file normalize $kit_tech] has 170 nm"]

test margin-4.6 {a table kind that the tech statement does not have fails} -body {
    lassign [check wrong-kind [list $cases/scsparefab__li_margin.mag] -table $cases/wrong_kind.tcl] code lines
    list $code [regexp -inline {li.3 is a spacing statement, but the table calls it enclosure} [lsearch -inline -glob $lines "margin: error: *"]]
} -result {1 {{li.3 is a spacing statement, but the table calls it enclosure}}}

test margin-4.7 {a table that is not Tcl fails} -body {
    lassign [check garbled-table [list $cases/scsparefab__li_margin.mag] -table $cases/garbled_table.tcl] code lines
    list $code [regexp -inline {margin table \S+ does not read as Tcl} [lsearch -inline -glob $lines "margin: error: *"]]
} -result [list 1 [list "margin table $cases/garbled_table.tcl does not read as Tcl"]]

test margin-4.8 {an unmet margin without its pending row fails} -body {
    set text [exec cat rules/margins.tcl]
    if {![regsub {set unmet_margins \{\}} $text \
            "set unmet_margins {npc {the NPC band encloses a gate contact by 0.10 um} plan:margin:npc}" text]} {
        error "rules/margins.tcl has no empty unmet_margins"
    }
    set table [file join [scratch margin-table-unmet] unmet.tcl]
    set channel [open $table w]
    puts $channel $text
    close $channel
    check no-row [list $cases/scsparefab__li_margin.mag] -table $table -pending $cases/pending_without_npc
} -result [list 1 [list \
    "margin: error: the npc margin is unmet, and $cases/pending_without_npc has no row plan:margin:npc" \
    {margin: 0 of 1 cells checked, 0 with violations}]]

test margin-4.9 {a missing tap fails every cell} -body {
    lassign [check no-tap [list $cases/scsparefab__li_margin.mag] -tap build/tests/margin/margin-no-tap/scsparefab__absent.mag] code lines
    list $code [lrange $lines end-1 end]
} -result {1 {{margin: error: scsparefab__absent: build/tests/margin/margin-no-tap/scsparefab__absent.mag is missing} {margin: 0 of 1 cells checked, 0 with violations}}}

test margin-4.10 {a missing or garbled list of kit sizes fails} -body {
    set results {}
    foreach name {no_sizes size_short_row size_not_number size_twice size_raised} {
        lassign [check $name [list $cases/scsparefab__li_margin.mag] -table $cases/$name.tcl] code lines
        lappend results $code [lsearch -inline -glob $lines "margin: error: *"]
    }
    join $results \n
} -result [join [list \
    1 "margin: error: margin table $cases/no_sizes.tcl does not set kit_sizes" \
    1 "margin: error: margin table $cases/size_short_row.tcl: kit_sizes is not a list of rows of rule, kit and what" \
    1 "margin: error: margin table $cases/size_not_number.tcl: kit size licon.1 has kit \"0.17um\", not a positive number of um" \
    1 "margin: error: margin table $cases/size_twice.tcl: kit size mcon.1 is listed twice" \
    1 "margin: error: margin table $cases/size_raised.tcl: li.3 is both a kit size and a rule to raise" \
] \n]

test margin-4.11 {a kit size that the tech lacks fails} -body {
    lassign [check unknown-size [list $cases/scsparefab__li_margin.mag] -table $cases/unknown_size.tcl] code lines
    list $code [lsearch -inline -glob $lines "margin: error: *"] [lindex $lines end]
} -result [list 1 "margin: error: kit size licon.99 of the margin table is not in tech file [file normalize $kit_tech]" \
    {margin: 0 of 1 cells checked, 0 with violations}]

test margin-4.12 {a kit size that differs from the tech's width fails} -body {
    lassign [check wrong-size [list $cases/scsparefab__li_margin.mag] -table $cases/wrong_size.tcl] code lines
    list $code [lsearch -inline -glob $lines "margin: error: *"]
} -result [list 1 "margin: error: kit size mcon.1: the margin table gives 0.18 um, and tech file [file normalize $kit_tech] has 170 nm"]

test margin-4.13 {a kit size whose rule is no width in the tech fails} -body {
    lassign [check size-not-width [list $cases/scsparefab__li_margin.mag] -table $cases/size_not_width.tcl] code lines
    list $code [regexp -inline {kit size mcon.2 is a spacing statement, not a width} [lsearch -inline -glob $lines "margin: error: *"]]
} -result {1 {{kit size mcon.2 is a spacing statement, not a width}}}

test margin-4.14 {a missing pending list, a row without a reason or a row listed twice fails} -body {
    set results {}
    foreach pending [list build/tests/margin/absent_pending $cases/pending_no_reason $cases/pending_twice] {
        lassign [check pending [list $cases/scsparefab__li_margin.mag] -pending $pending] code lines
        lappend results $code [lsearch -inline -glob $lines "margin: error: *"]
    }
    join $results \n
} -result [join [list \
    1 "margin: error: pending list build/tests/margin/absent_pending is missing" \
    1 "margin: error: pending list $cases/pending_no_reason: row without a reason: plan:margin:npc" \
    1 "margin: error: pending list $cases/pending_twice lists plan:margin:npc twice" \
] \n]

# Two files of one cell name
set tap cells/scsparefab__tap_1/scsparefab__tap_1.mag
set moved tests/cases/conflict/scsparefab__tap_1.mag

test margin-4.15 {a moved copy of the tap given as the cell fails, naming both files} -body {
    lassign [check moved-cell [list $moved]] code lines
    list $code [lsearch -all -inline -glob $lines "margin: error: *"] [lindex $lines end]
} -result [list 1 \
    [list "margin: error: scsparefab__tap_1: two files of cell scsparefab__tap_1 in one run: $moved, and $tap, which Magic read first"] \
    {margin: 0 of 1 cells checked, 0 with violations}]

test margin-4.16 {the tap given as the cell with a moved copy as the tap fails, naming both files} -body {
    lassign [check moved-tap [list $tap] -tap $moved] code lines
    list $code [lsearch -all -inline -glob $lines "margin: error: *"] [lindex $lines end]
} -result [list 1 \
    [list "margin: error: scsparefab__tap_1: two files of cell scsparefab__tap_1 in one run: $tap, and $moved, which Magic read first"] \
    {margin: 0 of 1 cells checked, 0 with violations}]

# Table rows against the checker's rules
# Each table is the library's own with rows dropped or added, so that it
# follows every other change to the library's rows.
proc table_variant {name drop add} {
    set channel [open rules/margins.tcl r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split [string trimright $text] \n] {
        if {[lindex [regexp -inline {^\s*(\S+)} $line] 1] in $drop} {
            continue
        }
        lappend lines $line
        if {[string trim $line] eq "set margin_rules \{"} {
            lappend lines {*}$add
        }
    }
    scratch margin-table-$name
    set path [file join build tests margin margin-table-$name $name.tcl]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set met2_row "    met2.2                           spacing    0.14   0.02  {met2 to met2}"
set no_li3 [table_variant no_li3 {li.3} {}]
set extra_row [table_variant extra_row {} [list $met2_row]]
set missing_and_extra [table_variant missing_and_extra {li.3 met1.4} [list $met2_row]]

test margin-4.17 {a table without the li.3 row fails naming li.3, on a cell that passes unless li.3 is raised} -body {
    lassign [check no-li3 [list $cases/scsparefab__li_short.mag] -table $no_li3] code lines
    list $code [lrange $lines end-1 end]
} -result [list 1 [list \
    "margin: error: margin table $no_li3 has no row for li.3, which the checker raises" \
    {margin: 0 of 1 cells checked, 0 with violations}]]

test margin-4.18 {a table row for a rule that the checker does not raise fails} -body {
    lassign [check extra-row [list $cases/scsparefab__li_margin.mag] -table $extra_row] code lines
    list $code [lrange $lines end-1 end]
} -result [list 1 [list \
    "margin: error: margin table $extra_row has a row for met2.2, which the checker does not raise" \
    {margin: 0 of 1 cells checked, 0 with violations}]]

test margin-4.19 {missing rows and an extra row are named together} -body {
    lassign [check missing-and-extra [list $cases/scsparefab__li_margin.mag] -table $missing_and_extra] code lines
    list $code [lsearch -inline -glob $lines "margin: error: *"]
} -result [list 1 "margin: error: margin table $missing_and_extra has no rows for li.3 and met1.4, which the checker raises, and a row for met2.2, which the checker does not raise"]

# Junctions of two cells
# Runs the pair checker like check. The case cells are two sites wide, with
# one li1 bar at the distance from an edge that their name gives in nm.
proc check_pairs {name mags args} {
    set settings [dict merge [dict create \
        -tap cells/scsparefab__tap_1/scsparefab__tap_1.mag] $args]
    set folder [scratch margin-pairs-$name]
    lassign [run_magic $folder scripts/margin_pairs.tcl $::kit_tech rules/margins.tcl signoff/pending \
        $folder/out [dict get $settings -tap] {*}$mags] code output
    return [list $code [lines_with margin: $output]]
}

# Finding lines and the summary of a pair run
proc pair_findings {name cells} {
    lassign [check_pairs $name [lmap cell $cells {string cat $::cases/scsparefab__$cell.mag}]] code lines
    list $code [lsearch -all -inline -regexp $lines {^margin: \S+ F?N \| \S+ F?N: }] [lindex $lines end]
}

# Pairs named in finding lines, each once
proc failing_pairs {lines} {
    set pairs {}
    foreach line $lines {
        if {[regexp {^margin: (\S+ F?N \| \S+ F?N): } $line -> pair]} {
            lappend pairs $pair
        }
    }
    lsort -unique $pairs
}

test margin-6.1 {li1 at 0.17 um across a junction, the kit's li.3, fails li.3 in each flip that brings the bars together} -body {
    join [pair_findings at-kit {li_right_085 li_left_085}] \n
} -result [join [list 1 [list \
    {margin: scsparefab__li_right_085 N | scsparefab__li_right_085 FN: li.3 below rule plus margin at -0.105 1.000 -0.085 1.340 um} \
    {margin: scsparefab__li_right_085 N | scsparefab__li_right_085 FN: li.3 below rule plus margin at 0.085 1.000 0.105 1.340 um} \
    {margin: scsparefab__li_right_085 N | scsparefab__li_left_085 N: li.3 below rule plus margin at -0.105 1.000 -0.085 1.340 um} \
    {margin: scsparefab__li_right_085 N | scsparefab__li_left_085 N: li.3 below rule plus margin at 0.085 1.000 0.105 1.340 um} \
    {margin: scsparefab__li_left_085 FN | scsparefab__li_right_085 FN: li.3 below rule plus margin at -0.105 1.000 -0.085 1.340 um} \
    {margin: scsparefab__li_left_085 FN | scsparefab__li_right_085 FN: li.3 below rule plus margin at 0.085 1.000 0.105 1.340 um} \
    {margin: scsparefab__li_left_085 FN | scsparefab__li_left_085 N: li.3 below rule plus margin at -0.105 1.000 -0.085 1.340 um} \
    {margin: scsparefab__li_left_085 FN | scsparefab__li_left_085 N: li.3 below rule plus margin at 0.085 1.000 0.105 1.340 um}] \
    {margin: 16 of 16 pairs checked, 4 with violations}] \n]

test margin-6.2 {each cell of that pair passes alone between taps} -body {
    lassign [check pair-cells [list $cases/scsparefab__li_right_085.mag $cases/scsparefab__li_left_085.mag]] code lines
    list $code [lindex $lines end]
} -result {0 {margin: 2 of 2 cells checked, 0 with violations}}

test margin-6.3 {li1 at 0.19 um across the junction, li.3 plus margin, passes} -body {
    pair_findings at-margin {li_right_095 li_left_095}
} -result {0 {} {margin: 16 of 16 pairs checked, 0 with violations}}

test margin-6.4 {li1 at 0.185 um across the junction, one grid step closer, fails li.3} -body {
    lassign [pair_findings one-step {li_right_095 li_left_090}] code lines summary
    list $code [lsearch -all -inline -glob $lines "margin: scsparefab__li_right_095 N | scsparefab__li_left_090 N*"] $summary
} -result {1 {{margin: scsparefab__li_right_095 N | scsparefab__li_left_090 N: li.3 below rule plus margin at -0.100 1.000 -0.095 1.340 um} {margin: scsparefab__li_right_095 N | scsparefab__li_left_090 N: li.3 below rule plus margin at 0.090 1.000 0.095 1.340 um}} {margin: 16 of 16 pairs checked, 3 with violations}}

# Both bars sit at the left edge, so only a mirrored left cell brings them together
test margin-6.5 {unequal cells that meet only when the left one is mirrored fail in both orders, and pass as drawn} -body {
    lassign [pair_findings flipped {li_left_085 li_left_090}] code lines summary
    list $code [failing_pairs $lines] [lsearch -all -inline -glob $lines "* N | * N:*"] \
        [lsearch -all -inline -glob $lines "*li_left_085 FN | scsparefab__li_left_090 N:*"] \
        [lsearch -all -inline -glob $lines "*li_left_090 FN | scsparefab__li_left_085 N:*"] $summary
} -result [list 1 [list \
    {scsparefab__li_left_085 FN | scsparefab__li_left_085 N} \
    {scsparefab__li_left_085 FN | scsparefab__li_left_090 N} \
    {scsparefab__li_left_090 FN | scsparefab__li_left_085 N} \
    {scsparefab__li_left_090 FN | scsparefab__li_left_090 N}] {} [list \
    {margin: scsparefab__li_left_085 FN | scsparefab__li_left_090 N: li.3 below rule plus margin at -0.100 1.000 -0.085 1.340 um} \
    {margin: scsparefab__li_left_085 FN | scsparefab__li_left_090 N: li.3 below rule plus margin at 0.090 1.000 0.105 1.340 um}] [list \
    {margin: scsparefab__li_left_090 FN | scsparefab__li_left_085 N: li.3 below rule plus margin at -0.105 1.000 -0.090 1.340 um} \
    {margin: scsparefab__li_left_090 FN | scsparefab__li_left_085 N: li.3 below rule plus margin at 0.085 1.000 0.100 1.340 um}] \
    {margin: 16 of 16 pairs checked, 4 with violations}]

test margin-6.6 {a missing cell fails, and its pairs count as not checked} -body {
    lassign [check_pairs no-mag [list $cases/scsparefab__li_left_095.mag build/tests/margin/margin-pairs-no-mag/scsparefab__absent.mag]] code lines
    list $code [lsearch -all -inline -glob $lines "margin: error: *"] [lindex $lines end]
} -result {1 {{margin: error: scsparefab__absent: build/tests/margin/margin-pairs-no-mag/scsparefab__absent.mag is missing} {margin: error: 12 pairs not built, as scsparefab__absent did not load}} {margin: 4 of 16 pairs checked, 0 with violations}}

test margin-6.7 {a garbled cell fails, and so does a missing tap} -body {
    set results {}
    lassign [check_pairs garbled [list tests/cases/garbled/scsparefab__garbled.mag $cases/scsparefab__li_left_095.mag]] code lines
    lappend results $code [lsearch -all -inline -glob $lines "margin: error: *"] [lindex $lines end]
    lassign [check_pairs no-tap [list $cases/scsparefab__li_left_095.mag] -tap build/tests/margin/margin-pairs-no-tap/scsparefab__absent.mag] code lines
    lappend results $code [lsearch -all -inline -glob $lines "margin: error: *"] [lindex $lines end]
    join $results \n
} -result [join [list \
    1 [list {margin: error: scsparefab__garbled: tests/cases/garbled/scsparefab__garbled.mag is not a Magic layout (its first line is not "magic")} \
        {margin: error: 12 pairs not built, as scsparefab__garbled did not load}] \
    {margin: 4 of 16 pairs checked, 0 with violations} \
    1 [list {margin: error: scsparefab__absent: build/tests/margin/margin-pairs-no-tap/scsparefab__absent.mag is missing}] \
    {margin: 0 of 4 pairs checked, 0 with violations}] \n]

test margin-6.8 {a cell listed twice fails} -body {
    lassign [check_pairs twice [list $cases/scsparefab__li_left_095.mag $cases/scsparefab__li_left_095.mag]] code lines
    list $code [lsearch -all -inline -glob $lines "margin: error: *"] [lindex $lines end]
} -result {1 {{margin: error: scsparefab__li_left_095 is listed twice}} {margin: 0 of 16 pairs checked, 0 with violations}}

set pair_count [expr {[llength $drawn] ** 2 * 4}]

test margin-6.9 {every ordered pair of the listed cells, in every flip, meets rule plus margin} -body {
    lassign [check_pairs library $drawn] code lines
    list $code [failing_pairs $lines] [lindex $lines end]
} -result [list 0 {} "margin: $pair_count of $pair_count pairs checked, 0 with violations"]

# Placed cells of a routed block
# Writes the placement of a DEF as a flat block and returns the exit code
# and lines of the placement script, then those of the margin checker on it.
proc check_placement {name def mags} {
    set folder [scratch margin-placement-$name]
    set mag $folder/${name}_placement.mag
    lassign [run_magic $folder scripts/block_placement.tcl $mag $def {*}$mags] code output
    set placed [list $code [lines_with block_placement: $output]]
    if {$code != 0} {
        return [list $placed {}]
    }
    lassign [check $name-placement [list $mag]] code lines
    return [list $placed [list $code $lines]]
}

set case_mags [lmap cell {li_right_085 li_left_085 li_right_095 li_left_095} {string cat $cases/scsparefab__$cell.mag}]
set case_mags [linsert $case_mags 0 cells/scsparefab__tap_1/scsparefab__tap_1.mag]

test margin-7.1 {a junction 0.17 um apart in an N row and in an FS row of a placement fails li.3 at both places} -body {
    lassign [check_placement junction $cases/junction.def $case_mags] placed checked
    list [lindex $placed 0] [lindex $placed 1 1] [lindex $checked 0] \
        [lsearch -all -inline -glob [lindex $checked 1] "margin: junction_placement: *"]
} -result {0 {block_placement: junction: 8 instances of 3 cells placed, wrote build/tests/margin/margin-placement-junction/junction_placement.mag flat} 1 {{margin: junction_placement: li.3 below rule plus margin at 1.275 1.000 1.295 1.340 um} {margin: junction_placement: li.3 below rule plus margin at 1.275 4.100 1.295 4.440 um} {margin: junction_placement: li.3 below rule plus margin at 1.465 1.000 1.485 1.340 um} {margin: junction_placement: li.3 below rule plus margin at 1.465 4.100 1.485 4.440 um}}}

test margin-7.2 {the pins, vias, straps and wires of a routed DEF are dropped and counted, and its cells pass} -body {
    lassign [check_placement routed $cases/routed.def $case_mags] placed checked
    set channel [open build/tests/margin/margin-placement-routed/routed_placement.mag r]
    set text [read $channel]
    close $channel
    list [lindex $placed 0] [lindex $placed 1 0] [regexp -line {^<< metal2 >>$} $text] \
        [lindex $checked 0] [lindex $checked 1 end]
} -result {0 {block_placement: routed: dropped NETS (1), PINS (1), ROW (1 statement), SPECIALNETS (1), TRACKS (1 statement), VIAS (1)} 0 0 {margin: 1 of 1 cells checked, 0 with violations}}

test margin-7.3 {instances that overlap by one grid step fail} -body {
    lindex [check_placement overlap $cases/overlap.def $case_mags] 0
} -result {1 {{block_placement: error: instances first and second overlap, at 1.375 0.000 um} {block_placement: 5 of 5 cells loaded}}}

# Variants of the junction case with one placement changed
proc junction_variant {name from to} {
    set channel [open $::cases/junction.def r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "junction.def has no \"$from\""
    }
    set path [scratch margin-variant-$name]/$name.def
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return [file join build tests margin margin-variant-$name $name.def]
}

test margin-7.4 {an instance one nm off the 0.005 um grid or turned by 90 degrees fails} -body {
    set results {}
    foreach {name to} {off_grid {PLACED ( 461 0 ) N} turned {PLACED ( 460 0 ) E}} {
        set def [junction_variant $name {PLACED ( 460 0 ) N} $to]
        lappend results {*}[lindex [check_placement $name $def $case_mags] 0]
    }
    join $results \n
} -result [join [list \
    1 {{block_placement: error: instance right_0: 0.461 um is off the 0.005 um grid} {block_placement: 5 of 5 cells loaded}} \
    1 {{block_placement: error: instance right_0 has orientation E, which no row has} {block_placement: 5 of 5 cells loaded}}] \n]

set none_loaded "block_placement: 0 of [llength $drawn] cells loaded"

test margin-7.5 {a missing, truncated or garbled DEF, an unplaced component and a kit cell fail} -body {
    set results {}
    foreach def {build/tests/margin/absent.def tests/cases/block/truncated.def tests/cases/block/garbled.def
            tests/cases/block/unplaced.def tests/cases/block/foreign.def} {
        lappend results {*}[lindex [check_placement bad $def $drawn] 0]
    }
    join $results \n
} -result [join [list \
    1 [list {block_placement: error: build/tests/margin/absent.def is missing} $none_loaded] \
    1 [list {block_placement: error: tests/cases/block/truncated.def line 9: COMPONENTS has no END COMPONENTS} $none_loaded] \
    1 [list {block_placement: error: tests/cases/block/garbled.def: unreadable component "- aoi"} $none_loaded] \
    1 [list {block_placement: error: tests/cases/block/unplaced.def: component tie is not placed} $none_loaded] \
    1 [list {block_placement: error: instance decap is a sky130_fd_sc_hd__decap_4, which is not among the cells given} \
        "block_placement: [llength $drawn] of [llength $drawn] cells loaded"]] \n]

# The routed block comes from make block, as in block.test
test margin-7.6 {the routed block's placed cells, without its routing, meet rule plus margin} -body {
    set def build/block/parity_compare.def
    set channel [open $def r]
    regexp -line {^\s*COMPONENTS\s+([0-9]+)\s*;} [read $channel] -> components
    close $channel
    lassign [check_placement parity_compare $def $drawn] placed checked
    set dropped [lindex $placed 1 0]
    list [lindex $placed 0] [lmap section {NETS SPECIALNETS PINS VIAS} {regexp "\\m$section \\(\\d+\\)" $dropped}] \
        [expr {[lindex [regexp -inline {\d+ instances} [lindex $placed 1 1]] 0] eq "$components instances"}] \
        [lindex $checked 0] [lindex $checked 1 end]
} -result {0 {1 1 1 1} 1 0 {margin: 1 of 1 cells checked, 0 with violations}}

cleanupTests
