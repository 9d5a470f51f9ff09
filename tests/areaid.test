source [file join [file dirname [file normalize [info script]]] common.tcl]

test areaid-1.1 {81/4 covers the boundary of every written cell} -body {
    set files {}
    foreach cell [listed_cells] {
        lappend files build/gds/$cell.gds
    }
    lassign [run [python] tests/areaid_cover.py {*}$files] code output
    list $code [llength [lines_with "areaid: error" $output]] [llength [lines_with areaid: $output]]
} -result [list 0 0 [llength [listed_cells]]]

# Small GDS cases, written by KLayout for the rest of this file
set cases [scratch areaid]

test areaid-2.1 {the case files are written} -body {
    run [python] tests/cases/areaid/make_cases.py $cases
} -result {0 {}}

test areaid-2.2 {full cover passes, also in two pieces} -body {
    lassign [run [python] tests/areaid_cover.py $cases/areaid_covered.gds $cases/areaid_split.gds] code output
    list $code [lines_with areaid: $output]
} -result {0 {{areaid: areaid_covered: 81/4 covers the boundary} {areaid: areaid_split: 81/4 covers the boundary}}}

test areaid-2.3 {81/4 one site short of the boundary is reported} -body {
    lassign [run [python] tests/areaid_cover.py $cases/areaid_short.gds] code output
    list $code [regexp {areaid: error: .*areaid_short: 81/4 leaves 1\.2512 um2 of the boundary uncovered, within \(1\.38,0;1\.84,2\.72\)} $output]
} -result {1 1}

test areaid-2.4 {a cell with no 81/4 is reported} -body {
    lassign [run [python] tests/areaid_cover.py $cases/areaid_none.gds] code output
    list $code [regexp {areaid: error: .*areaid_none has no 81/4} $output]
} -result {1 1}

test areaid-2.5 {a cell with no boundary cannot be judged and fails} -body {
    lassign [run [python] tests/areaid_cover.py $cases/areaid_unbounded.gds] code output
    list $code [regexp {areaid: error: .*areaid_unbounded has no boundary on 235/4} $output]
} -result {1 1}

test areaid-2.6 {a missing GDS fails} -body {
    lassign [run [python] tests/areaid_cover.py $cases/areaid_absent.gds] code output
    list $code [regexp {areaid: error: .*areaid_absent\.gds} $output]
} -result {1 1}

test areaid-2.7 {a good file does not hide a bad one} -body {
    lassign [run [python] tests/areaid_cover.py $cases/areaid_covered.gds $cases/areaid_none.gds] code output
    set code
} -result 1

test areaid-2.8 {81/4 one grid step (0.005 um) short of the boundary is reported} -body {
    lassign [run [python] tests/areaid_cover.py $cases/areaid_step.gds] code output
    list $code [regexp {areaid: error: .*areaid_step: 81/4 leaves 0\.0136 um2 of the boundary uncovered, within \(1\.835,0;1\.84,2\.72\)} $output]
} -result {1 1}

test areaid-2.9 {a GDS cut short or one that is no GDS fails} -body {
    lmap name {areaid_truncated areaid_garbled} {
        lassign [run [python] tests/areaid_cover.py $cases/$name.gds] code output
        list $code [regexp "^areaid: error: \[^\n\]*$name\\.gds: " $output] [llength [lines_with "areaid: error" $output]]
    }
} -result {{1 1 1} {1 1 1}}

cleanupTests
