source [file join [file dirname [file normalize [info script]]] common.tcl]

proc count_cells {def args} {
    run [info nameofexecutable] flow/block/cell_count.tcl $def {*}$args
}

proc technology_lef {} {
    file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef
}

# The cells of the DEF cases in tests/cases/block
set case_cells {
    scsparefab__tap_1 scsparefab__fill_1 scsparefab__fill_2 scsparefab__inv_2
    scsparefab__nand2_1 scsparefab__tiehilo_1 scsparefab__aoi21_1 scsparefab__decap_4
}

proc listed_mags {} {
    lmap cell [listed_cells] {string cat cells/$cell/$cell.mag}
}

# Shapes per cell of a GDS, as cell -> count
proc gds_shapes {path} {
    set script {
import sys
import klayout.db as kdb
layout = kdb.Layout()
layout.read(sys.argv[1])
for cell in layout.each_cell():
    count = sum(cell.shapes(layer).size() for layer in layout.layer_indexes())
    print(cell.name, count)
}
    lassign [run [python] -c $script $path] code output
    if {$code != 0} {
        error "cannot read $path: $output"
    }
    return [string map {\n " "} $output]
}

# Cell counts

test block-1.1 {the built block uses every row cell} -body {
    lassign [count_cells build/block/parity_compare.def {*}[listed_cells]] code output
    list $code [lindex [split $output \n] end]
} -match glob -result [list 0 "cell_count: parity_compare: * instances, [llength [listed_cells]] of [llength [listed_cells]] row cells used"]

test block-1.2 {one instance of each row cell is enough} -body {
    lassign [count_cells tests/cases/block/complete.def {*}$case_cells] code output
    list $code [lindex [split $output \n] end]
} -result {0 {cell_count: row_cells: 8 instances, 8 of 8 row cells used}}

test block-1.3 {a row cell with no instance fails} -body {
    count_cells tests/cases/block/missing.def {*}$case_cells
} -result [list 1 [join [concat \
    [lmap cell $case_cells {
        format "cell_count: %-24s %5d" $cell [expr {$cell ne "scsparefab__fill_1"}]
    }] \
    {{cell_count: row_cells: 7 instances, 7 of 8 row cells used}} \
    {{cell_count: error: not used: scsparefab__fill_1}}] \n]]

test block-1.4 {an instance of a cell that is not a row cell fails} -body {
    count_cells tests/cases/block/foreign.def {*}$case_cells
} -result {1 {cell_count: error: instance decap is a sky130_fd_sc_hd__decap_4, which is not a row cell}}

test block-1.5 {a garbled component fails} -body {
    count_cells tests/cases/block/garbled.def {*}$case_cells
} -result {1 {cell_count: error: tests/cases/block/garbled.def: unreadable component "- aoi"}}

test block-1.6 {an unplaced component fails} -body {
    count_cells tests/cases/block/unplaced.def {*}$case_cells
} -result {1 {cell_count: error: tests/cases/block/unplaced.def: component tie is not placed}}

test block-1.7 {a component count that disagrees with the list fails} -body {
    count_cells tests/cases/block/miscounted.def {*}$case_cells
} -result {1 {cell_count: error: tests/cases/block/miscounted.def declares 9 components and lists 8}}

test block-1.8 {a DEF that stops inside COMPONENTS fails} -body {
    count_cells tests/cases/block/truncated.def {*}$case_cells
} -result {1 {cell_count: error: tests/cases/block/truncated.def has no complete COMPONENTS section}}

test block-1.9 {a missing DEF fails} -body {
    count_cells build/tests/block/absent.def {*}$case_cells
} -result {1 {cell_count: error: build/tests/block/absent.def is missing}}

test block-1.10 {a row cell listed twice fails} -body {
    count_cells tests/cases/block/complete.def {*}$case_cells scsparefab__inv_2
} -result {1 {cell_count: error: scsparefab__inv_2 is listed twice}}

# GDS from the DEF

test block-2.1 {every cell of the DEF is written, and none is empty} -body {
    set folder [scratch block-complete]
    lassign [run_magic $folder scripts/block_gds.tcl $folder/row_cells.gds [technology_lef] \
        tests/cases/block/complete.def {*}[listed_mags]] code output
    set empty {}
    foreach {cell shapes} [gds_shapes $folder/row_cells.gds] {
        if {$cell ne "row_cells" && $shapes == 0} {
            lappend empty $cell
        }
    }
    list $code [lines_with block_gds: $output] $empty
} -result [list 0 [list \
    {block_gds: row_cells: 8 instances of 8 cells, wrote build/tests/block/block-complete/row_cells.gds} \
    "block_gds: [llength [listed_cells]] of [llength [listed_cells]] cells loaded"] {}]

# Magic drops an instance whose cell it cannot find, and takes a kit cell
# from the kit's own path.
test block-2.2 {a DEF instance whose .mag is not given is refused} -body {
    set folder [scratch block-unlisted]
    set mags [lsearch -all -inline -not -glob [listed_mags] *__fill_1.mag]
    lassign [run_magic $folder scripts/block_gds.tcl $folder/row_cells.gds [technology_lef] \
        tests/cases/block/complete.def {*}$mags] code output
    list $code [lines_with block_gds: $output] [file exists $folder/row_cells.gds]
} -result [list 1 [list \
    {block_gds: error: Magic placed 7 instances, and the DEF lists 8} \
    "block_gds: [expr {[llength [listed_cells]] - 1}] of [expr {[llength [listed_cells]] - 1}] cells loaded"] 0]

test block-2.3 {a DEF instance of a kit cell is refused} -body {
    set folder [scratch block-foreign]
    lassign [run_magic $folder scripts/block_gds.tcl $folder/row_cells.gds [technology_lef] \
        tests/cases/block/foreign.def {*}[listed_mags]] code output
    list $code [lines_with block_gds: $output] [file exists $folder/row_cells.gds]
} -result [list 1 [list \
    {block_gds: error: instance decap is a sky130_fd_sc_hd__decap_4, which is not among the cells given} \
    "block_gds: [llength [listed_cells]] of [llength [listed_cells]] cells loaded"] 0]

test block-2.4 {a missing .mag is refused, not created} -body {
    set folder [scratch block-missing-mag]
    lassign [run_magic $folder scripts/block_gds.tcl $folder/row_cells.gds [technology_lef] \
        tests/cases/block/complete.def $folder/scsparefab__absent.mag] code output
    list $code [lines_with block_gds: $output]
} -result [list 1 [list \
    {block_gds: error: scsparefab__absent: build/tests/block/block-missing-mag/scsparefab__absent.mag is missing} \
    {block_gds: 0 of 1 cells loaded}]]

test block-2.5 {a missing DEF is refused} -body {
    set folder [scratch block-missing-def]
    lassign [run_magic $folder scripts/block_gds.tcl $folder/row_cells.gds [technology_lef] \
        $folder/absent.def {*}[listed_mags]] code output
    list $code [lines_with block_gds: $output]
} -result [list 1 [list \
    {block_gds: error: build/tests/block/block-missing-def/absent.def is missing} \
    "block_gds: 0 of [llength [listed_cells]] cells loaded"]]

test block-2.6 {a DEF with no COMPONENTS section is refused} -body {
    set folder [scratch block-truncated]
    set channel [open $folder/bare.def w]
    puts $channel "VERSION 5.8 ;\nDESIGN bare ;\nUNITS DISTANCE MICRONS 1000 ;\nEND DESIGN"
    close $channel
    lassign [run_magic $folder scripts/block_gds.tcl $folder/bare.gds [technology_lef] \
        $folder/bare.def {*}[listed_mags]] code output
    list $code [lines_with block_gds: $output]
} -result [list 1 [list \
    {block_gds: error: build/tests/block/block-truncated/bare.def has no COMPONENTS section} \
    "block_gds: 0 of [llength [listed_cells]] cells loaded"]]

# Thread count
# The default ROUTE_THREADS is 3, so the run takes 2 to tell the Makefile's
# value from any count fixed in a flow script.
test block-3.1 {the block is placed and routed on ROUTE_THREADS threads throughout} -body {
    set folder [scratch threads]
    file copy build/block/parity_compare.v $folder/parity_compare.v
    lassign [run make --no-print-directory -o $folder/parity_compare.v BLOCK_DIR=$folder \
        ROUTE_THREADS=2 $folder/parity_compare.def] code output
    if {$code != 0} {
        error "make failed: $output"
    }
    set channel [open $folder/place_route.log r]
    set log [read $channel]
    close $channel
    set counts [lmap {-> count} [regexp -all -inline -line {Using (\d+) threads?} $log] {set count}]
    list [expr {[llength $counts] > 0}] [lsort -unique $counts]
} -result {1 2}

test block-3.2 {no flow script sets its own thread count} -body {
    set found {}
    foreach script [glob -directory flow/block *.tcl] {
        set channel [open $script r]
        set text [read $channel]
        close $channel
        if {[regexp -line {^\s*[^#\s].*\mset_thread_count\M} $text line]} {
            lappend found "$script: [string trim $line]"
        }
    }
    set found
} -result {}

test block-3.3 {a thread count that is not a positive whole number is refused, naming the variable} -body {
    lmap value {0 "" 1.5} {
        lassign [run make --no-print-directory -n block ROUTE_THREADS=$value] code output
        list $code [string match "*ROUTE_THREADS=\"$value\" is not a positive whole number*" $output]
    }
} -result {{2 1} {2 1} {2 1}}

cleanupTests
