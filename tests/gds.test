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

test gds-1.2 {every listed cell's GDS holds its structure and ends with ENDLIB} -body {
    set folder [scratch gds-built]
    set pairs {}
    foreach cell [listed_cells] {
        lappend pairs $cell [file join $::root build/gds/$cell.gds]
    }
    lassign [run_magic_words $folder tests/cases/gds/check_gds.tcl {*}$pairs] code output
    list $code [llength [lines_with "check_gds: error" $output]] [llength [lines_with check_gds: $output]]
} -result [list 0 0 [llength [listed_cells]]]

test gds-2.1 {a missing .mag is refused, not created} -body {
    set folder [scratch gds-missing]
    lassign [run_magic $folder scripts/gds.tcl $folder/gds $folder/scsparefab__absent.mag] code output
    list $code [lines_with gds: $output] [file exists $folder/gds/scsparefab__absent.gds]
} -result [list 1 [list \
    {gds: error: scsparefab__absent: build/tests/gds/gds-missing/scsparefab__absent.mag is missing} \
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
    "gds: scsparefab__tap_1: wrote build/tests/gds/gds-moved/gds/scsparefab__tap_1.gds" \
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
    lassign [run_magic $folder scripts/gds.tcl $folder/gds $tap build/tests/gds/gds-row-alone/scsparefab__tap_row.mag] code output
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

# GDS records with the dates of BGNLIB and BGNSTR blanked
# Magic stamps the time of writing into both, so two runs differ there alone.
proc undated_records {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    set records {}
    set offset 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4} {
            error "$path: record at byte $offset has length $length"
        }
        set record [string range $data $offset [expr {$offset + $length - 1}]]
        if {$type == 0x01 || $type == 0x05} {
            set record [string range $record 0 3][string repeat \0 [expr {$length - 4}]]
        }
        lappend records $record
        incr offset $length
    }
    return $records
}

test gds-6.1 {under another Magic's lock, scripts/gds.tcl writes the same GDS as the build} -setup {
    set holder ""
    set folder [scratch gds-locked]
    set cell [lindex [listed_cells] 0]
    set mag cells/$cell/$cell.mag
    set holder [hold_cell $folder $mag]
} -body {
    lassign [run_magic $folder tests/cases/gds/write_locked.tcl $mag $folder/plain.gds] plain_code plain_output
    set plain_locked [regexp "already locked by pid [pid $holder]\\." $plain_output]

    lassign [run_magic $folder scripts/gds.tcl $folder/gds $mag] code output
    set same [expr {[file isfile $folder/gds/$cell.gds]
        && [undated_records $folder/gds/$cell.gds] eq [undated_records build/gds/$cell.gds]}]
    list $plain_locked $code [lines_with gds: $output] $same [holding $holder]
} -cleanup {
    release_cell $holder
} -result [list 1 0 [list "gds: [lindex [listed_cells] 0]: wrote build/tests/gds/gds-locked/gds/[lindex [listed_cells] 0].gds" \
    {gds: 1 of 1 cells written}] 1 1]

# The GDS check of the writers on one file
proc run_gds_check {name cell path} {
    set folder [scratch gds-check-$name]
    lassign [run_magic_words $folder tests/cases/gds/check_gds.tcl $cell [file join $::root $path]] code output
    list $code [lines_with check_gds: $output]
}

# A copy of a built GDS, changed by a script on its bytes
proc gds_copy {name cell script} {
    set folder [scratch gds-copy-$name]
    set channel [open build/gds/$cell.gds r]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    set data [apply [list data $script] $data]
    set path [file join $folder $cell.gds]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $data
    close $channel
    return [repository_path $path]
}

proc repository_path {path} {
    string range [file normalize $path] [string length $::root/] end
}

set inv scsparefab__inv_2
set inv_size [file size build/gds/$inv.gds]

test gds-7.1 {the GDS check passes a built GDS} -body {
    run_gds_check good $inv build/gds/$inv.gds
} -result [list 0 [list "check_gds: $inv: passed"]]

test gds-7.2 {a GDS cut in the middle of a record fails} -body {
    set half [expr {$inv_size / 2 + 1}]
    set path [gds_copy half $inv "string range \$data 0 [expr {$half - 1}]"]
    lassign [run_gds_check half $inv $path] code lines
    list $code [string match "check_gds: error: $inv: $path is truncated (the record at byte * runs past the end at byte $half)" \
        [lindex $lines 0]]
} -result {1 1}

test gds-7.3 {a GDS cut before its ENDLIB fails} -body {
    set path [gds_copy no-endlib $inv {string range $data 0 end-4}]
    run_gds_check no-endlib $inv $path
} -result [list 1 [list "check_gds: error: $inv: build/tests/gds/gds-copy-no-endlib/$inv.gds ends without an ENDLIB record"]]

test gds-7.4 {a GDS cut 2 bytes into its ENDLIB fails} -body {
    set path [gds_copy half-endlib $inv {string range $data 0 end-2}]
    run_gds_check half-endlib $inv $path
} -result [list 1 [list "check_gds: error: $inv: build/tests/gds/gds-copy-half-endlib/$inv.gds is truncated\
    (a record head at byte [expr {$inv_size - 4}] runs past the end at byte [expr {$inv_size - 2}])"]]

test gds-7.5 {bytes after ENDLIB fail} -body {
    set path [gds_copy after-endlib $inv {string cat $data [binary format Sucucu 4 4 0]}]
    run_gds_check after-endlib $inv $path
} -result [list 1 [list "check_gds: error: $inv: build/tests/gds/gds-copy-after-endlib/$inv.gds has 4 bytes after its ENDLIB record"]]

test gds-7.6 {a record length of 3 bytes, one under the shortest record, fails} -body {
    set path [gds_copy short-record $inv {string replace $data 6 7 [binary format Su 3]}]
    run_gds_check short-record $inv $path
} -result [list 1 [list "check_gds: error: $inv: build/tests/gds/gds-copy-short-record/$inv.gds is garbled\
    (the record at byte 6 gives a length of 3 bytes)"]]

test gds-7.7 {a record length past the end of the file fails} -body {
    set length [expr {$inv_size - 6 + 2}]
    set path [gds_copy long-record $inv "string replace \$data 6 7 \[binary format Su $length\]"]
    run_gds_check long-record $inv $path
} -result [list 1 [list "check_gds: error: $inv: build/tests/gds/gds-copy-long-record/$inv.gds is truncated\
    (the record at byte 6 of [expr {$inv_size - 4}] bytes runs past the end at byte $inv_size)"]]

test gds-7.8 {the GDS of another cell fails} -body {
    run_gds_check other scsparefab__tap_1 build/gds/$inv.gds
} -result [list 1 [list "check_gds: error: scsparefab__tap_1: build/gds/$inv.gds holds no structure scsparefab__tap_1 (it holds $inv)"]]

test gds-7.9 {a text file fails} -body {
    run_gds_check text $inv tests/cases/gds/text.gds
} -result [list 1 [list "check_gds: error: $inv: tests/cases/gds/text.gds is not a GDS stream (it does not begin with a HEADER record)"]]

test gds-7.10 {a missing GDS fails} -body {
    run_gds_check missing $inv build/tests/gds/gds-check-missing/$inv.gds
} -result [list 1 [list "check_gds: error: $inv: Magic wrote no GDS to build/tests/gds/gds-check-missing/$inv.gds"]]

cleanupTests
