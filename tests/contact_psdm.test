source [file join [file dirname [file normalize [info script]]] common.tcl]

# Rule plus margin for licon.9 (0.11 um kit, 0.02 um margin)
set limit 0.130

proc logic_gds {} {
    set files {}
    foreach cell [listed_cells] {
        if {$cell in {scsparefab__inv_2 scsparefab__nand2_1 scsparefab__decap_4}} {
            lappend files build/gds/$cell.gds
        }
    }
    return $files
}

# One measurement of the library serves both tests below
lassign [run [python] scripts/contact_psdm.py $limit {*}[logic_gds]] library_code library_output

test contact_psdm-1.1 {every gate contact keeps rule plus margin from PSDM} -body {
    list $library_code [lines_with "contact_psdm: error" $library_output] [llength [lines_with contact_psdm: $library_output]]
} -result [list 0 {} [llength [logic_gds]]]

test contact_psdm-1.2 {the gap is 0.130 um, licon.9 plus margin, in inv_2, nand2_1 and decap_4} -body {
    lmap line [lines_with contact_psdm: $library_output] {
        regexp -inline {[0-9.]+ um} $line
    }
} -result {{{0.130 um}} {{0.130 um}} {{0.130 um}}}

# Small GDS cases, written by KLayout for the rest of this file
set cases [scratch contact_psdm]

test contact_psdm-2.1 {the case files are written} -body {
    run [python] tests/cases/contact_psdm/make_cases.py $cases
} -result {0 {}}

test contact_psdm-2.2 {a gap one grid step short of the limit fails} -body {
    lassign [run [python] scripts/contact_psdm.py $limit $cases/gap_125.gds] code output
    list $code [lines_with contact_psdm: $output]
} -result {1 {{contact_psdm: gap_125: 0.125 um from gate contact to PSDM, below 0.130}}}

test contact_psdm-2.3 {a gap at the limit passes} -body {
    lassign [run [python] scripts/contact_psdm.py $limit $cases/gap_130.gds] code output
    list $code [lines_with contact_psdm: $output]
} -result {0 {{contact_psdm: gap_130: 0.130 um from gate contact to PSDM, meets 0.130}}}

test contact_psdm-2.4 {a contact under PSDM fails} -body {
    lassign [run [python] scripts/contact_psdm.py $limit $cases/overlap.gds] code output
    set code
} -result 1

test contact_psdm-2.5 {the least gap is taken, whichever contact comes first} -body {
    lassign [run [python] scripts/contact_psdm.py $limit $cases/near_first.gds $cases/near_second.gds] code output
    list $code [lmap line [lines_with contact_psdm: $output] {regexp -inline {[0-9.]+ um} $line}]
} -result {1 {{{0.125 um}} {{0.125 um}}}}

test contact_psdm-2.6 {a cell with no gate contact passes} -body {
    lassign [run [python] scripts/contact_psdm.py $limit $cases/no_contact.gds] code output
    list $code [lines_with contact_psdm: $output]
} -result {0 {{contact_psdm: no_contact: no gate contact}}}

test contact_psdm-2.7 {a garbled or missing GDS fails} -body {
    set codes {}
    foreach name {garbled absent} {
        lassign [run [python] scripts/contact_psdm.py $limit $cases/$name.gds] code output
        lappend codes $code [llength [lines_with "contact_psdm: error" $output]]
    }
    set codes
} -result {2 1 2 1}

test contact_psdm-2.8 {a limit that is no number fails} -body {
    lindex [run [python] scripts/contact_psdm.py 0.13x $cases/gap_130.gds] 0
} -result 2

cleanupTests
