source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases tests/cases/contact
set folder [scratch contact]

proc contact_check {rules pending args} {
    run_magic $::folder scripts/contact_check.tcl $rules $pending {*}$args
}

# Case cells against the project's margin table, with no contact rows
proc check_cases {args} {
    set mags [lmap name $args {string cat $::cases/$name.mag}]
    lassign [contact_check rules/margins.tcl $::cases/pending/none {*}$mags] code output
    list $code [lines_with contact_check: $output]
}

# The cell lines and findings, for cases that differ in one shape, then the
# report's terminals with no room for a second contact
proc findings {args} {
    lassign [check_cases {*}$args] code lines
    set lines [lsearch -all -inline -not -glob $lines "contact_check: * of * cells checked*"]
    set lines [lsearch -all -inline -not -glob $lines "contact_check: * no room for a second are listed in *"]
    list $code [concat $lines [report_lines]]
}

proc report_lines {} {
    set channel [open [file join $::folder single_contacts.txt] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "# Terminals with one contact and no room for a second, from scripts/contact_check.tcl"} {
        error "the contact report has no title line"
    }
    lmap line [lrange $lines 1 end] {string cat "report: " $line}
}

set pad_finding {contact_check: %s: gate pad A at (0.260, 1.160) um has 1 contact, and two fit with centres (0.260, 1.160) and (0.620, 1.160) um, 0.360 um apart in x where two need 0.360; not listed (plan:contact:%s:gate:A@0.260,1.160)}

proc pad_result {name} {
    list 1 [list "contact_check: $name: 1 terminals, 1 contacts, 1 with one contact, 1 where two fit" \
        [format $::pad_finding $name $name]]
}

# A cell whose single contacts have no room for a second
proc quiet {name terminals single_lines} {
    set count [llength $single_lines]
    list 0 [list "contact_check: $name: $terminals terminals, $terminals contacts, $count with one contact, 0 where two fit" \
        {*}[lmap line $single_lines {string cat "report: $name: " $line}]]
}

set pad_short {gate pad A at (0.260, 1.160) um has 1 contact, and room for one only: centres at most 0.355 um apart where two need 0.360}

# n strips between gates: 0.17 + 0.19 + 0.17 + 2 x 0.05 = 0.63 um
test contact-1.1 {an n strip of 0.63 um with one contact is reported} -body {
    findings strip_630
} -result {1 {{contact_check: strip_630: 1 terminals, 1 contacts, 1 with one contact, 1 where two fit} {contact_check: strip_630: n strip unnamed at (0.740, 0.380) um has 1 contact, and two fit with centres (0.740, 0.380) and (0.740, 0.740) um, 0.360 um apart in y where two need 0.360; not listed (plan:contact:strip_630:ndiff:unnamed@0.740,0.380)}}}

test contact-1.2 {an n strip one grid step shorter is not} -body {
    findings strip_625
} -result [quiet strip_625 1 {{n strip unnamed at (0.740, 0.380) um has 1 contact, and room for one only: centres at most 0.355 um apart where two need 0.360}}]

test contact-1.3 {an n strip of 0.63 um with two contacts is not} -body {
    findings strip_two
} -result {0 {{contact_check: strip_two: 1 terminals, 2 contacts, 0 with one contact, 0 where two fit}}}

# n+ diodes: the same 0.63 um, with no gate
test contact-1.5 {a diode of 0.63 um with one contact is reported} -body {
    findings diode_630
} -result {1 {{contact_check: diode_630: 1 terminals, 1 contacts, 1 with one contact, 1 where two fit} {contact_check: diode_630: diode unnamed at (0.280, 0.300) um has 1 contact, and two fit with centres (0.280, 0.300) and (0.640, 0.300) um, 0.360 um apart in x where two need 0.360; not listed (plan:contact:diode_630:ndiode:unnamed@0.280,0.300)}}}

test contact-1.6 {a diode one grid step narrower is not} -body {
    findings diode_625
} -result [quiet diode_625 1 {{diode unnamed at (0.280, 0.300) um has 1 contact, and room for one only: centres at most 0.355 um apart where two need 0.360}}]

test contact-1.7 {a diode of 0.63 um with two contacts is not} -body {
    findings diode_two
} -result {0 {{contact_check: diode_two: 1 terminals, 2 contacts, 0 with one contact, 0 where two fit}}}

test contact-1.4 {gates one grid step inside contact-to-gate spacing leave no room} -body {
    findings strip_narrow
} -result [quiet strip_narrow 1 {{n strip unnamed at (0.740, 0.380) um has 1 contact, and no place for one at rule plus margin}}]

# Gate pads: 0.06 + 0.17 + 0.19 + 0.17 + 0.06 = 0.65 um of poly
test contact-2.1 {a gate pad of 0.65 um with one contact is reported, one of 0.645 um is not} -body {
    list [findings pad_650] [findings pad_645]
} -result [list [pad_result pad_650] [quiet pad_645 1 [list $pad_short]]]

test contact-2.2 {another gate contact at spacing plus margin, and one grid step closer} -body {
    list [findings pad_contact_179] [findings pad_contact_178]
} -result [list \
    [list 1 [list {contact_check: pad_contact_179: 2 terminals, 2 contacts, 2 with one contact, 1 where two fit} \
        [format $pad_finding pad_contact_179 pad_contact_179] \
        {report: pad_contact_179: gate pad unnamed at (0.980, 1.160) um has 1 contact, and room for one only: centres at most 0.060 um apart where two need 0.360}]] \
    [quiet pad_contact_178 2 [list $pad_short \
        {gate pad unnamed at (0.975, 1.160) um has 1 contact, and room for one only: centres at most 0.060 um apart where two need 0.360}]]]

test contact-2.3 {n diffusion at licon.14 plus margin, and one grid step closer} -body {
    list [findings pad_ndiff_183] [findings pad_ndiff_182]
} -result [list [pad_result pad_ndiff_183] [quiet pad_ndiff_182 1 [list $pad_short]]]

test contact-2.4 {p diffusion at 0.255 um, and one grid step closer} -body {
    list [findings pad_pdiff_192] [findings pad_pdiff_191]
} -result [list [pad_result pad_pdiff_192] [quiet pad_pdiff_191 1 [list $pad_short]]]

# Taps: 0.13 + 0.17 + 0.19 + 0.17 + 0.13 = 0.79 um along the tap
test contact-3.1 {a substrate tie of 0.79 um with one contact is reported, one of 0.785 um is not} -body {
    list [findings tap_790] [findings tap_785]
} -result [list \
    {1 {{contact_check: tap_790: 1 terminals, 1 contacts, 1 with one contact, 1 where two fit} {contact_check: tap_790: substrate tie unnamed at (0.230, 0.415) um has 1 contact, and two fit with centres (0.230, 0.415) and (0.230, 0.775) um, 0.360 um apart in y where two need 0.360; not listed (plan:contact:tap_790:ptap:unnamed@0.230,0.415)}}} \
    [quiet tap_785 1 {{substrate tie unnamed at (0.230, 0.415) um has 1 contact, and room for one only: centres at most 0.355 um apart where two need 0.360}}]]

# li1 under met1: 0.17 + 0.21 + 0.17 = 0.55 um
test contact-3.2 {an li1-met1 overlap of 0.55 um with one mcon is reported, one of 0.545 um is not} -body {
    list [findings mcon_550] [findings mcon_545]
} -result [list \
    {1 {{contact_check: mcon_550: 1 terminals, 1 contacts, 1 with one contact, 1 where two fit} {contact_check: mcon_550: li1-met1 connection unnamed at (0.230, 1.085) um has 1 contact, and two fit with centres (0.230, 1.085) and (0.610, 1.085) um, 0.380 um apart in x where two need 0.380; not listed (plan:contact:mcon_550:mcon:unnamed@0.230,1.085)}}} \
    [quiet mcon_545 1 {{li1-met1 connection unnamed at (0.230, 1.085) um has 1 contact, and room for one only: centres at most 0.375 um apart where two need 0.380}}]]

test contact-3.3 {a via1 on the met1 is read as met1, and met2 is left out} -body {
    lindex [findings mcon_550_via1] 1 1
} -result {contact_check: mcon_550_via1: li1-met1 connection unnamed at (0.230, 1.085) um has 1 contact, and two fit with centres (0.230, 1.085) and (0.610, 1.085) um, 0.380 um apart in x where two need 0.380; not listed (plan:contact:mcon_550_via1:mcon:unnamed@0.230,1.085)}

test contact-4.1 {the pair is taken along the longer side, x or y} -body {
    list [lindex [findings wide_x] 1 1] [lindex [findings tall_y] 1 1]
} -result {{contact_check: wide_x: li1-met1 connection unnamed at (0.230, 1.085) um has 1 contact, and two fit with centres (0.230, 1.085) and (0.630, 1.085) um, 0.400 um apart in x where two need 0.380; not listed (plan:contact:wide_x:mcon:unnamed@0.230,1.085)} {contact_check: tall_y: li1-met1 connection unnamed at (0.230, 1.085) um has 1 contact, and two fit with centres (0.230, 1.085) and (0.230, 1.485) um, 0.400 um apart in y where two need 0.380; not listed (plan:contact:tall_y:mcon:unnamed@0.230,1.085)}}

test contact-4.2 {findings and counts do not depend on the order of the cells} -body {
    lassign [check_cases pad_650 strip_625] first_code first
    lassign [check_cases strip_625 pad_650] second_code second
    list $first_code $second_code [expr {[lsort $first] eq [lsort $second]}] [lindex $first end]
} -result {1 1 1 {contact_check: 2 of 2 cells checked, 0 listed and 1 unlisted terminals with one contact where two fit, 0 stale rows}}

# The tap's second part starts at y = 1.28 um (-1.28 um below), a bin edge of
# the checker's spatial index, and the second contact lies across it
test contact-4.3 {shapes that meet on a bin edge are one region, above and below zero} -body {
    lrange [lindex [check_cases tap_bins tap_bins_below] 1] 0 end-1
} -result {{contact_check: tap_bins: 1 terminals, 1 contacts, 1 with one contact, 1 where two fit} {contact_check: tap_bins: substrate tie unnamed at (0.230, 0.815) um has 1 contact, and two fit with centres (0.230, 0.815) and (0.230, 1.235) um, 0.420 um apart in y where two need 0.360; not listed (plan:contact:tap_bins:ptap:unnamed@0.230,0.815)} {contact_check: tap_bins_below: 1 terminals, 1 contacts, 1 with one contact, 1 where two fit} {contact_check: tap_bins_below: substrate tie unnamed at (0.230, -1.745) um has 1 contact, and two fit with centres (0.230, -1.745) and (0.230, -1.325) um, 0.420 um apart in y where two need 0.360; not listed (plan:contact:tap_bins_below:ptap:unnamed@0.230,-1.745)}}

# Pending rows
test contact-5.1 {a finding with its pending row is listed and passes} -body {
    lassign [contact_check rules/margins.tcl $cases/pending/listed $cases/pad_650.mag] code output
    list $code [lines_with contact_check: $output]
} -result {0 {{contact_check: pad_650: 1 terminals, 1 contacts, 1 with one contact, 1 where two fit} {contact_check: pad_650: gate pad A at (0.260, 1.160) um has 1 contact, and two fit with centres (0.260, 1.160) and (0.620, 1.160) um, 0.360 um apart in x where two need 0.360; listed in tests/cases/contact/pending/listed as plan:contact:pad_650:gate:A@0.260,1.160} {contact_check: 1 of 1 cells checked, 1 listed and 0 unlisted terminals with one contact where two fit, 0 stale rows}}}

test contact-5.2 {a finding without its row fails} -body {
    lindex [check_cases pad_650] 1 end
} -result {contact_check: 1 of 1 cells checked, 0 listed and 1 unlisted terminals with one contact where two fit, 0 stale rows}

test contact-5.3 {a row that matches no terminal fails as stale} -body {
    lassign [contact_check rules/margins.tcl $cases/pending/stale $cases/pad_650.mag] code output
    list $code [lrange [lines_with contact_check: $output] end-1 end]
} -result {1 {{contact_check: stale row in tests/cases/contact/pending/stale: plan:contact:pad_650:gate:A@0.900,1.160 matches no terminal of this run} {contact_check: 1 of 1 cells checked, 1 listed and 0 unlisted terminals with one contact where two fit, 1 stale rows}}}

test contact-5.4 {a contact row without a reason, a row listed twice, or no pending list, fails} -body {
    set results {}
    foreach name {no_reason twice absent} {
        lassign [contact_check rules/margins.tcl $cases/pending/$name $cases/pad_650.mag] code output
        lappend results $code [lindex [lines_with contact_check: $output] 0]
    }
    set results
} -result {1 {contact_check: error: pending list tests/cases/contact/pending/no_reason: row without a reason: plan:contact:pad_650:gate:A@0.260,1.160} 1 {contact_check: error: pending list tests/cases/contact/pending/twice lists plan:contact:pad_650:gate:A@0.260,1.160 twice} 1 {contact_check: error: pending list tests/cases/contact/pending/absent is missing}}

# Inputs that must fail
test contact-6.1 {a missing .mag fails, and the other cells are still checked} -body {
    lassign [contact_check rules/margins.tcl $cases/pending/listed $cases/absent.mag $cases/pad_650.mag] code output
    set lines [lines_with contact_check: $output]
    list $code [lindex $lines 0] [lindex $lines end]
} -result {1 {contact_check: error: absent: tests/cases/contact/absent.mag is missing} {contact_check: 1 of 2 cells checked, 1 listed and 0 unlisted terminals with one contact where two fit, 0 stale rows}}

test contact-6.2 {a garbled .mag fails} -body {
    check_cases garbled
} -result {1 {{contact_check: error: garbled: Magic could not parse tests/cases/contact/garbled.mag (Expected "use" line but saw: string FIXED_BBOX 0 0 276 544)} {contact_check: 0 of 1 cells checked, 0 listed and 0 unlisted terminals with one contact where two fit, 0 stale rows}}}

test contact-6.3 {a missing or garbled margin table fails} -body {
    set results {}
    foreach name {absent unclosed unset short_row bad_value no_row wrong_kind off_grid
            no_size size_as_rule rule_as_size size_off_grid} {
        lassign [contact_check $cases/rules/$name.tcl $cases/pending/listed $cases/pad_650.mag] code output
        lappend results $code [lindex [lines_with contact_check: $output] 0]
    }
    join $results \n
} -result [join {
    1 {contact_check: error: margin table tests/cases/contact/rules/absent.tcl is missing}
    1 {contact_check: error: margin table tests/cases/contact/rules/unclosed.tcl does not read as Tcl: missing close-brace}
    1 {contact_check: error: margin table tests/cases/contact/rules/unset.tcl does not set margin_rules}
    1 {contact_check: error: margin table tests/cases/contact/rules/short_row.tcl: margin_rules is not a list of rows of rule, kind, kit, margin and what}
    1 {contact_check: error: margin table tests/cases/contact/rules/bad_value.tcl: licon.2 has margin "0.02x", not a positive number of um}
    1 {contact_check: error: margin table tests/cases/contact/rules/no_row.tcl has no row licon.14}
    1 {contact_check: error: margin table tests/cases/contact/rules/wrong_kind.tcl: row licon.2 has kind enclosure, where the contact checker takes it as spacing}
    1 {contact_check: error: margin table tests/cases/contact/rules/off_grid.tcl: licon.2 plus margin is 0.192 um, off the 0.005 um grid}
    1 {contact_check: error: margin table tests/cases/contact/rules/no_size.tcl has no kit size mcon.1}
    1 {contact_check: error: margin table tests/cases/contact/rules/size_as_rule.tcl: row licon.1 has kind spacing, where the contact checker takes it as a kit size}
    1 {contact_check: error: margin table tests/cases/contact/rules/rule_as_size.tcl: licon.14 is a kit size, where the contact checker takes it as spacing}
    1 {contact_check: error: margin table tests/cases/contact/rules/size_off_grid.tcl: kit size licon.1 is 0.172 um, off the 0.005 um grid}
} \n]

test contact-6.4 {a layer the checker does not know fails} -body {
    check_cases other_layer
} -result {1 {{contact_check: error: other_layer: layer metal3 is not known to the contact checker} {contact_check: 0 of 1 cells checked, 0 listed and 0 unlisted terminals with one contact where two fit, 0 stale rows}}}

test contact-6.5 {a call without cells fails} -body {
    lassign [contact_check rules/margins.tcl $cases/pending/listed] code output
    list $code [lines_with contact_check: $output]
} -result {1 {{contact_check: error: usage: magic ... contact_check.tcl RULES PENDING CELL.mag ...}}}

# Rows of cells outside the run
test contact-7.1 {a run on inv_2 alone against the project's pending list passes} -body {
    lassign [contact_check rules/margins.tcl signoff/pending cells/scsparefab__inv_2/scsparefab__inv_2.mag] code output
    list $code [lindex [lines_with contact_check: $output] end]
} -result {0 {contact_check: 1 of 1 cells checked, 0 listed and 0 unlisted terminals with one contact where two fit, 0 stale rows}}

test contact-7.2 {a row of a library cell outside the run is named as not judged, and passes} -body {
    lassign [contact_check rules/margins.tcl $cases/pending/other_cell $cases/pad_650.mag] code output
    list $code [lrange [lines_with contact_check: $output] end-1 end]
} -result {0 {{contact_check: 1 row of cells outside this run not judged: plan:contact:nand2_1:gate:A@1.000,1.160} {contact_check: 1 of 1 cells checked, 1 listed and 0 unlisted terminals with one contact where two fit, 0 stale rows}}}

test contact-7.3 {a stale row of inv_2 fails a run on inv_2 alone} -body {
    lassign [contact_check rules/margins.tcl $cases/pending/inv_2_stale cells/scsparefab__inv_2/scsparefab__inv_2.mag] code output
    list $code [lrange [lines_with contact_check: $output] end-2 end]
} -result {1 {{contact_check: stale row in tests/cases/contact/pending/inv_2_stale: plan:contact:inv_2:gate:A@9.000,1.160 matches no terminal of this run} {contact_check: 1 row of cells outside this run not judged: plan:contact:nand2_1:gate:A@1.000,1.160} {contact_check: 1 of 1 cells checked, 0 listed and 0 unlisted terminals with one contact where two fit, 1 stale rows}}}

test contact-7.4 {a row of a cell that neither the run nor the library holds fails as stale} -body {
    lassign [contact_check rules/margins.tcl $cases/pending/no_cell $cases/pad_650.mag] code output
    list $code [lrange [lines_with contact_check: $output] end-1 end]
} -result {1 {{contact_check: stale row in tests/cases/contact/pending/no_cell: plan:contact:nocell:gate:A@0.260,1.160 names a cell that is neither in this run nor in the library} {contact_check: 1 of 1 cells checked, 1 listed and 0 unlisted terminals with one contact where two fit, 1 stale rows}}}

test contact-7.5 {rows of the tile and the array outside the run are not judged} -body {
    lassign [contact_check rules/margins.tcl $cases/pending/blocks $cases/pad_650.mag] code output
    list $code [lrange [lines_with contact_check: $output] end-1 end]
} -result {0 {{contact_check: 2 rows of cells outside this run not judged: plan:contact:tile:gate:nand_ab@6.520,1.160, plan:contact:array_4x4:gate:r0c0.nand_ab@6.520,1.160} {contact_check: 1 of 1 cells checked, 1 listed and 0 unlisted terminals with one contact where two fit, 0 stale rows}}}

# Layouts with subcells
# hier places strip_630 as it is and pad_650 flipped about x at x = 1.38 um,
# as the array flips rows 1 and 3.
test contact-8.1 {a parent holds the findings of its children alone, each at its place} -body {
    findings hier
} -result {1 {{contact_check: hier: 2 terminals, 2 contacts, 2 with one contact, 2 where two fit} {contact_check: hier: n strip unnamed at (0.740, 0.380) um has 1 contact, and two fit with centres (0.740, 0.380) and (0.740, 0.740) um, 0.360 um apart in y where two need 0.360; not listed (plan:contact:hier:ndiff:unnamed@0.740,0.380)} {contact_check: hier: gate pad pad.A at (1.640, 1.560) um has 1 contact, and two fit with centres (1.640, 1.560) and (2.000, 1.560) um, 0.360 um apart in x where two need 0.360; not listed (plan:contact:hier:gate:pad.A@1.640,1.560)}}}

# Two pads side by side, their li1 joined in the parent. Sorted, the
# parent's label pads falls between left.A and right.A.
test contact-8.2 {labels that differ only in instance path give one name, and a label of the parent wins} -body {
    list [lrange [lindex [findings hier_names] 1] 1 end] [lrange [lindex [findings hier_label] 1] 1 end]
} -result {{{contact_check: hier_names: gate pad A at (0.260, 1.160) um has 1 contact, and two fit with centres (0.260, 1.160) and (0.620, 1.160) um, 0.360 um apart in x where two need 0.360; not listed (plan:contact:hier_names:gate:A@0.260,1.160)} {contact_check: hier_names: gate pad A at (1.640, 1.160) um has 1 contact, and two fit with centres (1.640, 1.160) and (2.000, 1.160) um, 0.360 um apart in x where two need 0.360; not listed (plan:contact:hier_names:gate:A@1.640,1.160)}} {{contact_check: hier_label: gate pad pads at (0.260, 1.160) um has 1 contact, and two fit with centres (0.260, 1.160) and (0.620, 1.160) um, 0.360 um apart in x where two need 0.360; not listed (plan:contact:hier_label:gate:pads@0.260,1.160)} {contact_check: hier_label: gate pad pads at (1.640, 1.160) um has 1 contact, and two fit with centres (1.640, 1.160) and (2.000, 1.160) um, 0.360 um apart in x where two need 0.360; not listed (plan:contact:hier_label:gate:pads@1.640,1.160)}}}

test contact-8.3 {labels of one depth with different names are joined} -body {
    lindex [findings hier_joined] 1 1
} -result {contact_check: hier_joined: gate pad left.A/right.B at (0.260, 1.160) um has 1 contact, and two fit with centres (0.260, 1.160) and (0.620, 1.160) um, 0.360 um apart in x where two need 0.360; not listed (plan:contact:hier_joined:gate:left.A/right.B@0.260,1.160)}

# Magic says that a subcell's file cannot be read only while loading the
# first parent that uses it
test contact-8.4 {a missing subcell fails, in the second parent that uses it too} -body {
    lassign [check_cases hier_missing hier_missing_again] code lines
    list $code [string map [list $::root/ ""] $lines]
} -result {1 {{contact_check: error: hier_missing: a cell that tests/cases/contact/hier_missing.mag uses did not load (File tests/cases/contact/absent_cell.mag couldn't be read)} {contact_check: error: hier_missing_again: tests/cases/contact/hier_missing_again.mag uses absent_cell, which Magic could not find} {contact_check: 0 of 2 cells checked, 0 listed and 0 unlisted terminals with one contact where two fit, 0 stale rows}}}

test contact-8.5 {a garbled subcell fails in its parent, alone or after the subcell itself failed} -body {
    list [check_cases hier_garbled] [check_cases garbled hier_garbled]
} -result {{1 {{contact_check: error: hier_garbled: Magic could not parse tests/cases/contact/hier_garbled.mag (Expected "use" line but saw: string FIXED_BBOX 0 0 276 544)} {contact_check: 0 of 1 cells checked, 0 listed and 0 unlisted terminals with one contact where two fit, 0 stale rows}}} {1 {{contact_check: error: garbled: Magic could not parse tests/cases/contact/garbled.mag (Expected "use" line but saw: string FIXED_BBOX 0 0 276 544)} {contact_check: error: hier_garbled: its subcell garbled failed earlier in this run} {contact_check: 0 of 2 cells checked, 0 listed and 0 unlisted terminals with one contact where two fit, 0 stale rows}}}}

# The tile and the array that make array built, after the library's cells
# so that Magic holds every subcell
set mags [lmap cell [listed_cells] {file join cells $cell $cell.mag}]
lassign [contact_check rules/margins.tcl signoff/pending {*}$mags tiles/scsparefab__tile.mag \
    build/array/scsparefab__array_4x4.mag] library_code library_output
set library_report [report_lines]

test contact-9.1 {the tile and the array have no terminal with one contact where two fit} -body {
    set code $library_code
    set lines [lines_with contact_check: $library_output]
    list $code [lsearch -all -inline -regexp $lines {^contact_check: scsparefab__(tile|array_4x4): \d+ terminals}] \
        [lindex $lines end]
} -result [list 0 {{contact_check: scsparefab__tile: 75 terminals, 197 contacts, 31 with one contact, 0 where two fit} {contact_check: scsparefab__array_4x4: 1173 terminals, 2660 contacts, 496 with one contact, 0 where two fit}} "contact_check: [expr {[llength [listed_cells]] + 2}] of [expr {[llength [listed_cells]] + 2}] cells checked, 0 listed and 0 unlisted terminals with one contact where two fit, 0 stale rows"]

test contact-9.2 {terminals with no room for a second contact go to the report, counted per cell, and not to the log} -body {
    set lines [lines_with contact_check: $library_output]
    set expected 0
    foreach line $lines {
        if {[regexp {^contact_check: \S+: \d+ terminals, \d+ contacts, (\d+) with one contact, (\d+) where two fit$} \
                $line -> single fit]} {
            incr expected [expr {$single - $fit}]
        }
    }
    set array_lines [llength [lsearch -all $library_report "report: scsparefab__array_4x4: *"]]
    set listed [lsearch -inline $lines "contact_check: * are listed in *"]
    list [expr {[llength $library_report] == $expected}] $array_lines \
        [llength [lsearch -all $lines "*room for one only*"]] \
        [string map [list " $expected " " N "] $listed]
} -result {1 496 0 {contact_check: N terminals with one contact and no room for a second are listed in build/tests/contact/contact/single_contacts.txt}}

cleanupTests
