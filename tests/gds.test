source [file join [file dirname [file normalize [info script]]] common.tcl]

test gds-1.1 {every listed cell has a GDS} -body {
    set missing {}
    foreach cell [listed_cells] {
        if {![file isfile build/gds/$cell.gds]} {
            lappend missing $cell
        }
    }
    set missing
} -result {}

test gds-2.1 {a missing .mag is refused, not created} -body {
    set folder [scratch gds-missing]
    lassign [run_magic $folder scripts/gds.tcl $folder/gds $folder/scsparefab__absent.mag] code output
    list $code [lines_with gds: $output] [file exists $folder/gds/scsparefab__absent.gds]
} -result [list 1 [list \
    {gds: error: scsparefab__absent: build/tests/gds-missing/scsparefab__absent.mag is missing} \
    {gds: 0 of 1 cells written}] 0]

test gds-2.2 {a file that is not a Magic layout is refused} -body {
    set folder [scratch gds-garbled]
    lassign [run_magic $folder scripts/gds.tcl $folder/gds \
        tests/cases/garbled/scsparefab__garbled.mag] code output
    list $code [lines_with gds: $output]
} -result [list 1 [list \
    {gds: error: scsparefab__garbled: tests/cases/garbled/scsparefab__garbled.mag is not a Magic layout (its first line is not "magic")} \
    {gds: 0 of 1 cells written}]]

test gds-2.3 {a layout that Magic cannot parse is refused} -body {
    set folder [scratch gds-conflict]
    lassign [run_magic $folder scripts/gds.tcl $folder/gds \
        tests/cases/conflict/scsparefab__conflict.mag] code output
    list $code [lines_with gds: $output]
} -result [list 1 [list \
    {gds: error: scsparefab__conflict: Magic could not parse tests/cases/conflict/scsparefab__conflict.mag (Expected "use" line but saw: =======)} \
    {gds: 0 of 1 cells written}]]

test gds-2.4 {a truncated layout is refused} -body {
    set folder [scratch gds-truncated]
    lassign [run_magic $folder scripts/gds.tcl $folder/gds \
        tests/cases/truncated/scsparefab__truncated.mag] code output
    list $code [lines_with gds: $output]
} -result [list 1 [list \
    {gds: error: scsparefab__truncated: tests/cases/truncated/scsparefab__truncated.mag is truncated (no "<< end >>" line)} \
    {gds: 0 of 1 cells written}]]

test gds-2.5 {a layout without FIXED_BBOX is refused} -body {
    set folder [scratch gds-nobbox]
    lassign [run_magic $folder scripts/gds.tcl $folder/gds \
        tests/cases/nobbox/scsparefab__nobbox.mag] code output
    list $code [lines_with gds: $output]
} -result [list 1 [list \
    {gds: error: scsparefab__nobbox: tests/cases/nobbox/scsparefab__nobbox.mag has no FIXED_BBOX property} \
    {gds: 0 of 1 cells written}]]

test gds-3.1 {one bad cell fails the run but the others are still written} -body {
    set folder [scratch gds-mixed]
    set cell [lindex [listed_cells] 0]
    lassign [run_magic $folder scripts/gds.tcl $folder/gds \
        cells/$cell/$cell.mag $folder/scsparefab__absent.mag] code output
    list $code [lindex [lines_with gds: $output] end] [file isfile $folder/gds/$cell.gds]
} -result {1 {gds: 1 of 2 cells written} 1}

test gds-3.2 {Magic leaves no side files next to the cells} -body {
    set stray {}
    foreach cell [listed_cells] {
        foreach path [glob -nocomplain -directory cells/$cell *] {
            if {[file extension $path] in {.ext .gds .lef .sim .nodes}} {
                lappend stray $path
            }
        }
    }
    set stray
} -result {}

cleanupTests
