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

# Two files of one cell name in one run
set tap cells/scsparefab__tap_1/scsparefab__tap_1.mag
set moved tests/cases/conflict/scsparefab__tap_1.mag

test gds-4.1 {a moved copy of a cell after the cell itself is refused, naming both files} -body {
    set folder [scratch gds-moved]
    lassign [run_magic $folder scripts/gds.tcl $folder/gds $tap $moved] code output
    list $code [lines_with gds: $output]
} -result [list 1 [list \
    "gds: scsparefab__tap_1: wrote build/tests/gds-moved/gds/scsparefab__tap_1.gds" \
    "gds: error: scsparefab__tap_1: two files of cell scsparefab__tap_1 in one run: $moved, and $tap, which Magic read first" \
    {gds: 1 of 2 cells written}]]

test gds-4.2 {the cell itself after a moved copy is refused too} -body {
    set folder [scratch gds-moved-first]
    lassign [run_magic $folder scripts/gds.tcl $folder/gds $moved $tap] code output
    list $code [lrange [lines_with gds: $output] end-1 end]
} -result [list 1 [list \
    "gds: error: scsparefab__tap_1: two files of cell scsparefab__tap_1 in one run: $tap, and $moved, which Magic read first" \
    {gds: 1 of 2 cells written}]]

test gds-4.3 {a subcell read from another file of a cell in memory is refused, naming both files} -body {
    set folder [scratch gds-moved-subcell]
    lassign [run_magic $folder scripts/gds.tcl $folder/gds $tap tests/cases/conflict/scsparefab__tap_row.mag] code output
    list $code [lrange [lines_with gds: $output] end-1 end]
} -result [list 1 [list \
    "gds: error: scsparefab__tap_row: two files of cell scsparefab__tap_1 in one run: $moved, and $tap, which Magic read first" \
    {gds: 1 of 2 cells written}]]

test gds-4.4 {a subcell whose parent's folder holds no file of its name is the one in memory} -body {
    set folder [scratch gds-row-alone]
    file copy tests/cases/conflict/scsparefab__tap_row.mag $folder
    lassign [run_magic $folder scripts/gds.tcl $folder/gds $tap build/tests/gds-row-alone/scsparefab__tap_row.mag] code output
    list $code [lindex [lines_with gds: $output] end]
} -result {0 {gds: 2 of 2 cells written}}

test gds-4.5 {a subcell with no file fails in every parent that uses it, the second included} -body {
    set folder [scratch gds-lost-subcell]
    lassign [run_magic $folder scripts/gds.tcl $folder/gds \
        tests/cases/conflict/scsparefab__lost_first.mag tests/cases/conflict/scsparefab__lost_second.mag] code output
    list $code [lmap line [lines_with gds: $output] {regsub {\(File .*\)$} $line "(File ...)"}]
} -result {1 {{gds: error: scsparefab__lost_first: a cell that tests/cases/conflict/scsparefab__lost_first.mag uses did not load (File ...)} {gds: error: scsparefab__lost_second: tests/cases/conflict/scsparefab__lost_second.mag uses scsparefab__lost, which Magic could not find} {gds: 0 of 2 cells written}}}

# Without the kit's tech
# Magic falls back on its own tech "minimum" when the magicrc is missing.
# HOME is the scratch folder, so that no ~/.magicrc stands in for the kit's.
proc run_without_kit {folder rcfile} {
    set cell [lindex [listed_cells] 0]
    set here [pwd]
    cd $folder
    try {
        return [run env HOME=$folder magic -dnull -noconsole {*}$rcfile \
            [file join $::root scripts/gds.tcl] $folder/gds [file join $::root cells/$cell/$cell.mag]]
    } finally {
        cd $here
    }
}

proc fallback_line {cell reason} {
    string cat "gds: error: $cell: Magic loaded its fallback tech minimum (*minimum.tech), so the kit's setup for tech sky130A was not read" $reason
}

test gds-5.1 {a missing magicrc is named, and the run fails} -body {
    set folder [scratch gds-nokit]
    set rcfile $folder/nokit/sky130A/libs.tech/magic/sky130A.magicrc
    lassign [run_without_kit $folder [list -rcfile $rcfile]] code output
    set lines [lines_with gds: $output]
    list $code [string match [fallback_line [lindex [listed_cells] 0] ": the magicrc $rcfile is missing"] [lindex $lines 0]] \
        [lindex $lines end]
} -result {1 1 {gds: 0 of 1 cells written}}

test gds-5.2 {a magicrc that loads no tech is named} -body {
    set folder [scratch gds-empty-rc]
    set rcfile $folder/sky130A.magicrc
    close [open $rcfile w]
    lassign [run_without_kit $folder [list -rcfile $rcfile]] code output
    set lines [lines_with gds: $output]
    list $code [string match [fallback_line [lindex [listed_cells] 0] ": the magicrc $rcfile loaded no tech sky130A"] [lindex $lines 0]] \
        [lindex $lines end]
} -result {1 1 {gds: 0 of 1 cells written}}

test gds-5.3 {without -rcfile the kit's magicrc under PDK_ROOT is named} -body {
    set folder [scratch gds-no-rc]
    lassign [run_without_kit $folder {}] code output
    set lines [lines_with gds: $output]
    set kit [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    list $code [string match [fallback_line [lindex [listed_cells] 0] ", as Magic was given no -rcfile (the kit's magicrc under PDK_ROOT is $kit)"] [lindex $lines 0]] \
        [lindex $lines end]
} -result {1 1 {gds: 0 of 1 cells written}}

cleanupTests
