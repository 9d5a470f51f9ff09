source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases tests/cases/datasheet
set inv scsparefab__inv_2
set tie scsparefab__tiehilo_1

# N-well junction figures of the stand-in kit (1 fA per um2 and per um at
# 30 C) for the hand case's corner
proc junction_case {name args} {
    set folder [scratch datasheet_junction_$name]
    lassign [run tclsh scripts/nwell_junction.tcl write $folder/nwell_junction.txt 0000000 \
        --limits $::cases/limits.toml --config tests/cases/nwell/signoff.toml \
        --models tests/cases/nwell/kit/sky130.lib.spice --work $folder {*}$args] code output
    if {$code != 0} {
        error "junction case $name: $output"
    }
    return $folder/nwell_junction.txt
}
set junction [junction_case hand $inv]

# Pages of the hand case, with any input swapped for another case file
proc case_pages {name args} {
    set inputs [dict create \
        --lib $::cases/good.lib \
        --lef $::cases/inv_2.lef \
        --cdl $::cases/inv_2.cdl \
        --kit-lib $::cases/kit.lib \
        --kit-lef $::cases/kit.lef \
        --bench $::cases/bench_figures.txt \
        --junction $::junction \
        --limits $::cases/limits.toml]
    foreach {option path} $args {
        dict set inputs $option $path
    }
    set folder [scratch datasheet_$name]
    lassign [run tclsh scripts/datasheet.tcl pages $folder {*}$inputs $::inv] code output
    set page ""
    if {[file exists $folder/$::inv.rst]} {
        set page [char_file $folder/$::inv.rst]
    }
    return [list $code $output $page]
}

proc char_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Fields of the table row that follows a first field, up to the next row
proc row_after {page first} {
    set lines [split $page \n]
    set start [lsearch -exact $lines "   * - $first"]
    if {$start < 0} {
        return ""
    }
    set fields {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {![regexp {^     - ?(.*)$} $line -> field]} {
            break
        }
        lappend fields $field
    }
    return $fields
}

# Rows of the list-table that starts at a line, as lists of fields
proc table_rows {page title} {
    set lines [split $page \n]
    set start [lsearch -exact $lines $title]
    if {$start < 0} {
        return ""
    }
    set rows {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp {^   \* -( (.*))?$} $line -> -> field]} {
            lappend rows [list $field]
        } elseif {[regexp {^     -( (.*))?$} $line -> -> field]} {
            lset rows end [linsert [lindex $rows end] end $field]
        } elseif {[string match ".. *" $line] || [regexp {^[A-Z]} $line]} {
            break
        }
    }
    return $rows
}

# Timing rows of an arc in one corner's table, ours then the kit's, without the arc
proc timing_rows {page corner arc} {
    set rows [table_rows $page ".. list-table:: $corner"]
    set index [lsearch -exact -index 0 $rows $arc]
    if {$index < 0} {
        return ""
    }
    return [lmap row [lrange $rows $index [expr {$index + 1}]] {lrange $row 1 end}]
}

# Entry of a Liberty table, read straight from the text
proc liberty_entry {path cell table slew load} {
    set text [char_file $path]
    set start [string first "cell (\"$cell\")" $text]
    set body [string range $text $start end]
    set body [string range $body [string first " $table (" $body] end]
    regexp {index_1 \("([^"]*)"\)} $body -> slews
    regexp {index_2 \("([^"]*)"\)} $body -> loads
    regexp {values \(([^;]*)\);} $body -> values
    set row [lsearch -exact [lmap value [split $slews ,] {string trim $value}] $slew]
    set column [lsearch -exact [lmap value [split $loads ,] {string trim $value}] $load]
    set rows [regexp -all -inline {"[^"]*"} $values]
    set entries [split [string trim [lindex $rows $row] \"] ,]
    return [string trim [lindex $entries $column]]
}

# Committed pages
test datasheet-1.1 {the committed pages equal pages rebuilt from the committed views} -body {
    set folder [scratch datasheet_rebuilt]
    lassign [run tclsh scripts/datasheet.tcl pages $folder {*}[listed_cells]] code output
    lassign [run tclsh scripts/datasheet.tcl compare doc/datasheets $folder] compared result
    list $code $compared [lindex [split $result \n] end]
} -result [list 0 0 "datasheet: [expr {[llength [listed_cells]] + 1}] of [expr {[llength [listed_cells]] + 1}] pages equal the rebuilt ones"]

test datasheet-1.2 {every cell of the library in signoff/scsparefab.toml has a page naming its generator} -body {
    set text [char_file signoff/scsparefab.toml]
    regexp {\[library\][^\[]*cells\s*=\s*\[([^\]]*)\]} $text -> list
    set cells [regexp -all -inline {scsparefab__\w+} $list]
    set wrong {}
    foreach cell $cells {
        set path doc/datasheets/$cell.rst
        if {![file exists $path]} {
            lappend wrong "$cell: no page"
            continue
        }
        set first [lindex [split [char_file $path] \n] 0]
        if {![string match ".. Generated by scripts/datasheet.tcl from *; do not edit." $first]} {
            lappend wrong "$cell: $first"
        }
    }
    list [llength $cells] [expr {[lsort $cells] eq [lsort [listed_cells]]}] $wrong
} -result [list [llength [listed_cells]] 1 {}]

test datasheet-1.3 {inv_2's tt figures on its rebuilt page are our Liberty's entries at 0.1 ns and 0.005 pF} -body {
    set folder [scratch datasheet_inv]
    run tclsh scripts/datasheet.tcl pages $folder $inv
    set page [char_file $folder/$inv.rst]
    set ours [lindex [timing_rows $page tt_025C_1v80 "A to Y"] 0]
    set read {}
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        lappend read [format %.1f [expr {1000 * [liberty_entry lib/scsparefab__tt_025C_1v80.lib $inv $table 0.1 0.005]}]]
    }
    list [lrange $ours 1 end] [expr {[lrange $ours 1 end] eq $read}] [llength $read]
} -match glob -result {* 1 4}

test datasheet-1.4 {inv_2's page says the point is a table entry and gives the R16 caveat} -body {
    set page [char_file doc/datasheets/$inv.rst]
    list [string match "*That point is an entry of our tables*" $page] \
        [string match "*about 1000 times what the kit's own SPICE models*" $page]
} -result {1 1}

# Figures of the hand case
# Our tables run 0.05 to 0.2 ns and 0.001 to 0.009 pF, so 0.1 ns and 0.005 pF
# lie a third of the way along the first index and half way along the second.
# rise: 2/3 (0.1 + 0.3) / 2 + 1/3 (0.4 + 0.9) / 2 = 0.35 ns
test datasheet-2.1 {interpolated delays and transitions match hand values, each from its own table} -body {
    lassign [case_pages hand] code output page
    list $code [timing_rows $page tt_025C_1v80 "A to Y"]
} -result {0 {{ours 350.0 46.7 70.0 28.3} {kit 200.0 100.0 80.0 40.0}}}

test datasheet-2.2 {the page says that the point was interpolated} -body {
    lassign [case_pages hand] code output page
    string match "*Our tables and the kit's are interpolated bilinearly there.*" $page
} -result 1

test datasheet-2.3 {pins, capacitance, size, leakage and devices of the hand case} -body {
    lassign [case_pages hand] code output page
    list [row_after $page A] [row_after $page VPB] [row_after $page "width x height (um)"] \
        [row_after $page sites] [row_after $page "when ``!A``"] [row_after $page "``cell_leakage_power``"] \
        [row_after $page "kit, ``cell_leakage_power``"] [row_after $page "``nfet_01v8``"] \
        [row_after $page "``pfet_01v8_hvt``"]
} -result {{input li1 4.00 3.00} {{n-well bias} nwell {} {}} {{1.840 x 2.720} {1.380 x 2.720}} {4 3} 1.00 2.00 4.00 {0.62 0.15 2 {XMN0, XMN1}} {0.965 0.15 1 XMP0}}

test datasheet-2.4 {the cell's bench row and its run are on the page} -body {
    lassign [case_pages hand] code output page
    list [row_after $page "``case_capacitance`` (fF)"] \
        [string match "*from signoff run signoff/scsparefab.toml at commit 0000000.*" $page]
} -result {{13.44 {at least 11.8}} 1}

test datasheet-2.5 {the opening gives the function from the Liberty} -body {
    lassign [case_pages hand] code output page
    lindex [split $page \n] 5
} -result {Inverter, Y = !A. Two unit fingers share the output strip in the middle. The kit cell beside it is sky130_fd_sc_hd__inv_2.}

# Missing inputs
test datasheet-3.1 {a missing Liberty, LEF, CDL, kit Liberty or bench file fails} -body {
    set results {}
    foreach {option what} {--lib Liberty --lef LEF --cdl CDL --kit-lib Liberty --kit-lef LEF --bench "bench figures"
            --junction "n-well junction figures"} {
        lassign [case_pages missing $option $cases/absent] code output page
        lappend results [list $code [string match "*cannot read $what $cases/absent" $output] $page]
    }
    set results
} -result [lrepeat 7 {1 1 {}}]

test datasheet-3.2 {a cell missing from our Liberty or the kit's fails} -body {
    lassign [case_pages no_cell --lib $cases/other_cell.lib] code output
    lassign [case_pages no_kit_cell --kit-lib $cases/good.lib] kit_code kit_output
    list $code $output $kit_code $kit_output
} -result {1 {datasheet: error: tests/cases/datasheet/other_cell.lib has no cell scsparefab__inv_2} 1 {datasheet: error: tests/cases/datasheet/good.lib has no cell sky130_fd_sc_hd__inv_2}}

test datasheet-3.3 {a cell with no kit cell or opening in the generator fails} -body {
    lassign [run tclsh scripts/datasheet.tcl pages [scratch datasheet_unknown] scsparefab__nor2_1] code output
    list $code $output
} -result {1 {datasheet: error: scsparefab__nor2_1 has no entry in the kit_cells table of scripts/datasheet.tcl}}

test datasheet-3.4 {a missing spec values file fails} -body {
    run tclsh scripts/datasheet.tcl bench $cases/absent.csv $cases/limits.toml 0000000 [scratch datasheet_bench]/bench.txt
} -result {1 {datasheet: error: cannot read spec values tests/cases/datasheet/absent.csv}}

test datasheet-3.5 {without PDK_ROOT the kit's views cannot be found} -body {
    run env -u PDK_ROOT tclsh scripts/datasheet.tcl pages [scratch datasheet_no_kit] $inv
} -result {1 {datasheet: error: PDK_ROOT is not set and --kit-lib is not given}}

# Garbled inputs
test datasheet-4.1 {a cell without area fails} -body {
    lrange [case_pages no_area --lib $cases/no_area.lib] 0 1
} -result {1 {datasheet: error: tests/cases/datasheet/no_area.lib: scsparefab__inv_2 has no area}}

test datasheet-4.2 {an input pin without capacitance fails} -body {
    lrange [case_pages no_capacitance --lib $cases/no_capacitance.lib] 0 1
} -result {1 {datasheet: error: tests/cases/datasheet/no_capacitance.lib: scsparefab__inv_2/A has no capacitance}}

test datasheet-4.3 {a Liberty line that cannot be parsed fails} -body {
    lrange [case_pages garbled --lib $cases/garbled.lib] 0 1
} -result {1 {datasheet: error: tests/cases/datasheet/garbled.lib: no ';' after cell_leakage_power : 0.002}}

test datasheet-4.4 {a table indexed by load first fails} -body {
    lrange [case_pages load_first --lib $cases/load_first.lib] 0 1
} -result {1 {datasheet: error: tests/cases/datasheet/load_first.lib: scsparefab__inv_2, A to Y: cell_rise template "t" is not input transition by output load}}

test datasheet-4.5 {two timing groups for one arc fail} -body {
    lrange [case_pages two_arcs --lib $cases/two_arcs.lib] 0 1
} -result {1 {datasheet: error: tests/cases/datasheet/two_arcs.lib: scsparefab__inv_2: more than one timing group from A to Y}}

test datasheet-4.6 {a kit Liberty with other transition thresholds fails} -body {
    lrange [case_pages thresholds --kit-lib $cases/kit_thresholds.lib] 0 1
} -result {1 {datasheet: error: tests/cases/datasheet/good.lib has slew_lower_threshold_pct_rise 20, but tests/cases/datasheet/kit_thresholds.lib has 10.0}}

test datasheet-4.7 {a LEF SIZE that cannot be read, or none, fails} -body {
    list [lrange [case_pages bad_size --lef $cases/bad_size.lef] 0 1] \
        [lrange [case_pages no_size --lef $cases/no_size.lef] 0 1]
} -result {{1 {datasheet: error: tests/cases/datasheet/bad_size.lef:6: cannot read this SIZE line: SIZE 1.84um BY 2.720 ;}} {1 {datasheet: error: tests/cases/datasheet/no_size.lef: MACRO scsparefab__inv_2 has no SIZE}}}

test datasheet-4.8 {a LEF pin without layer, or a pin set other than the Liberty's, fails} -body {
    list [lrange [case_pages no_layer --lef $cases/no_layer.lef] 0 1] \
        [lrange [case_pages no_vnb --lef $cases/no_vnb.lef] 0 1]
} -result {{1 {datasheet: error: tests/cases/datasheet/no_layer.lef: pin A of scsparefab__inv_2 has no LAYER}} {1 {datasheet: error: scsparefab__inv_2: Liberty pins {A VGND VNB VPB VPWR Y} differ from LEF pins {A VGND VPB VPWR Y}}}}

test datasheet-4.9 {a CDL line that is no MOSFET, a device without w, or no .ENDS fails} -body {
    list [lrange [case_pages resistor --cdl $cases/resistor.cdl] 0 1] \
        [lrange [case_pages no_width --cdl $cases/no_width.cdl] 0 1] \
        [lrange [case_pages no_ends --cdl $cases/no_ends.cdl] 0 1]
} -result {{1 {datasheet: error: tests/cases/datasheet/resistor.cdl:4: cannot read this line: R1 Y VGND 100}} {1 {datasheet: error: tests/cases/datasheet/no_width.cdl:4: XMN1 has no numeric w}} {1 {datasheet: error: tests/cases/datasheet/no_ends.cdl: subcircuit scsparefab__inv_2 has no .ends}}}

test datasheet-4.10 {a bench figures line that cannot be read fails} -body {
    lrange [case_pages bench_short --bench $cases/bench_short.txt] 0 1
} -result {1 {datasheet: error: tests/cases/datasheet/bench_short.txt:4: cannot read this line: case_capacitance scsparefab__inv_2 tt_025C_1v80 13.44 fF}}

test datasheet-4.11 {a cell given twice in a Liberty fails} -body {
    lrange [case_pages twice --lib $cases/twice.lib] 0 1
} -result {1 {datasheet: error: tests/cases/datasheet/twice.lib holds cell scsparefab__inv_2 twice}}

# Logic cells and constant outputs
test datasheet-4.12 {a logic output without a timing group fails and writes no page} -body {
    case_pages no_timing --lib $cases/no_timing.lib
} -result {1 {datasheet: error: tests/cases/datasheet/no_timing.lib: scsparefab__inv_2: Y is a function of A, but no timing group runs from A to Y} {}}

test datasheet-4.13 {a second input of the function without its own timing group fails} -body {
    lrange [case_pages one_arc --lib $cases/one_arc.lib] 0 1
} -result {1 {datasheet: error: tests/cases/datasheet/one_arc.lib: scsparefab__inv_2: Y is a function of B, but no timing group runs from B to Y}}

test datasheet-4.14 {a function that names no input pin fails} -body {
    lrange [case_pages unknown_input --lib $cases/unknown_input.lib] 0 1
} -result {1 {datasheet: error: tests/cases/datasheet/unknown_input.lib: scsparefab__inv_2: the function of Y names C, which is no input pin}}

test datasheet-4.15 {a constant output needs no timing group, and the page says there are no arcs} -body {
    lassign [case_pages constant_output --lib $cases/constant_output.lib] code output page
    list $code [string match "*\nThe cell has no timing arcs.\n*" $page] [lindex [split $page \n] 5]
} -result {0 1 {Inverter, Y = 1. Two unit fingers share the output strip in the middle. The kit cell beside it is sky130_fd_sc_hd__inv_2.}}

test datasheet-4.16 {tiehilo_1's page from the committed views has its constants and no arcs} -body {
    set cell scsparefab__tiehilo_1
    set folder [scratch datasheet_tiehilo]
    lassign [run tclsh scripts/datasheet.tcl pages $folder --tie-drive $cases/tie_drive.txt $cell] code output
    set page [char_file $folder/$cell.rst]
    list $code [string match "*\nThe cell has no timing arcs.\n*" $page] \
        [string match "Tie cell, HI = 1 and LO = 0. *" [lindex [split $page \n] 5]]
} -result {0 1 1}

# Bench figures from the spec values
test datasheet-5.1 {the bench figures of a run, with cell, unit and limit from the limits file} -body {
    set folder [scratch datasheet_bench]
    lassign [run tclsh scripts/datasheet.tcl bench $cases/values.csv $cases/limits.toml 0000000 $folder/bench.txt] code
    list $code [expr {[char_file $folder/bench.txt] eq [char_file $cases/bench_figures.txt]}]
} -result {0 1}

test datasheet-5.2 {spec values in another unit, from the schematic, of an unknown row, under another heading or no number fail} -body {
    set results {}
    foreach name {values_unit values_schematic values_row values_heading values_nan} {
        lassign [run tclsh scripts/datasheet.tcl bench $cases/$name.csv $cases/limits.toml 0000000 \
            [scratch datasheet_bench]/bench.txt] code output
        lappend results $code [regsub {^datasheet: error: tests/cases/datasheet/} $output ""]
    }
    set results
} -result {1 {values_unit.csv: row case_capacitance is in pF, but tests/cases/datasheet/limits.toml gives fF} 1 {values_schematic.csv:2: case_capacitance is from the schematic netlist, not the layout} 1 {values_row.csv: row case_leakage is not in tests/cases/datasheet/limits.toml} 1 {values_heading.csv: first line is not row,where,value,unit,netlist} 1 {values_nan.csv:2: case_capacitance has value "nan", not a number}}

test datasheet-5.3 {committed bench figures equal to the run pass, and one changed figure fails} -body {
    lassign [run tclsh scripts/datasheet.tcl check-bench $cases/bench_figures.txt $cases/values.csv $cases/limits.toml] equal
    lassign [run tclsh scripts/datasheet.tcl check-bench $cases/bench_changed.txt $cases/values.csv $cases/limits.toml] changed output
    list $equal $changed [lindex [split $output \n] end]
} -result {0 1 {datasheet: 1 bench figures committed, 1 from tests/cases/datasheet/values.csv, 2 differ}}

test datasheet-5.4 {the bench check fails without the run's values} -body {
    lindex [run tclsh scripts/datasheet.tcl check-bench $cases/bench_figures.txt $cases/absent.csv $cases/limits.toml] 0
} -result 1

# N-well junction
# The stand-in diode gives inv_2's n-well of 3.5631 um2 and 7.650 um 11.21 fA
# at 30 C and 5.265 fA at 25 C. gmin's 0.0018 fA at 1.8 V is left out.
test datasheet-7.1 {the hand case's page gives the junction's current and its power at VPWR} -body {
    lassign [case_pages junction] code output page
    list $code [row_after $page "n-well junction current (fA)"] [row_after $page "n-well junction power at VPWR (pW)"] \
        [string match "*(3.5631 um2 with a perimeter of 7.650 um) at VPWR*" $page] \
        [string match "*Our Liberty leaves the junction out because*a factor of 1.35*aoi21_1 and nand2_1.*" $page] \
        [string match "*by tclsh scripts/nwell_junction.tcl write at commit 0000000.*" $page]
} -result {0 5.265 0.00948 1 1 1}

test datasheet-7.2 {a cell without n-well gets a sentence and no junction table} -body {
    lassign [case_pages no_well --junction [junction_case no_well --mag tests/cases/nwell/no_well.mag $inv]] \
        code output page
    list $code [string match "*\nThe cell has no n-well, so it has no n-well junction.\n*" $page] \
        [row_after $page "n-well junction current (fA)"]
} -result {0 1 {}}

test datasheet-7.3 {junction figures without the cell, without its corner, or garbled fail and write no page} -body {
    set other [junction_case other --mag tests/cases/nwell/well.mag well]
    set corner [junction_case corner --limits tests/cases/nwell/limits.toml $inv]
    set garbled [file join [scratch datasheet_junction_garbled] nwell_junction.txt]
    set channel [open $garbled w]
    puts -nonewline $channel [regsub -line {^(scsparefab__inv_2 \S+ \S+ \S+) \S+$} [char_file $junction] {\1}]
    close $channel
    set results {}
    foreach path [list $other $corner $garbled] {
        lassign [case_pages junction_bad --junction $path] code output page
        set first [lindex [split $output \n] 0]
        lappend results $code [regsub {\S+/(nwell_junction\.txt)} $first {\1}] $page
    }
    set results
} -result {1 {datasheet: scsparefab__inv_2: no page, as nwell_junction.txt has no n-well figures of scsparefab__inv_2} {} 1 {datasheet: scsparefab__inv_2: no page, as nwell_junction.txt has no n-well current of scsparefab__inv_2 at tt_025C_1v80} {} 1 {datasheet: error: nwell_junction.txt:4: cannot read this line: scsparefab__inv_2 3.5631 7.650 tt_025C_1v80} {}}

test datasheet-7.4 {decap_4's page keeps the junction out of its Liberty figure, and aoi21_1's gives the reason and the committed figure} -body {
    set folder [scratch datasheet_junction_pages]
    lassign [run tclsh scripts/datasheet.tcl pages $folder scsparefab__decap_4 scsparefab__aoi21_1] code output
    set decap [char_file $folder/scsparefab__decap_4.rst]
    set aoi [char_file $folder/scsparefab__aoi21_1.rst]
    set committed [lsearch -inline -regexp [split [char_file doc/datasheets/nwell_junction.txt] \n] \
        {^scsparefab__aoi21_1 .* ss_100C_1v60 }]
    list $code [string match "*decap4 bench, which holds this junction already, so the junction must not be added*" $decap] \
        [string match "*Our Liberty leaves the junction out*" $decap] \
        [string match "*Our Liberty leaves the junction out*" $aoi] \
        [expr {[lindex [row_after $aoi "n-well junction current (fA)"] end] eq [lindex $committed end]}]
} -result {0 1 0 1 1}

# Tie drive
proc drive_page {name path} {
    set folder [scratch datasheet_drive_$name]
    lassign [run tclsh scripts/datasheet.tcl pages $folder --tie-drive $path $::tie] code output
    set page ""
    if {[file exists $folder/$::tie.rst]} {
        set page [char_file $folder/$::tie.rst]
    }
    return [list $code $output $page]
}

# Copy of the tie drive case with one line changed
proc drive_case {name pattern replacement} {
    set path [file join [scratch datasheet_drive_case_$name] tie_drive.txt]
    set channel [open $path w]
    puts -nonewline $channel [regsub -line $pattern [char_file $::cases/tie_drive.txt] $replacement]
    close $channel
    return $path
}

test datasheet-8.1 {tiehilo_1's Drive table has a row per figure, ours then conb_1 at each corner, and names the run} -body {
    lassign [drive_page case $cases/tie_drive.txt] code output page
    set section [string range $page [string first "\nDrive\n" $page] [string first "\nBench figures\n" $page]]
    list $code [row_after $page "HI at 10 uA load (V)"] [row_after $page "LO at 100 uA load (mV)"] \
        [row_after $page "VPWR at which LO comes within 10 % on power-up (V)"] \
        [string match "*conb_1 under a load current and while VPWR ramps up from 0 V in 1 us, from a hand-written case at commit 0000000.*" $page] \
        [llength [lsearch -all [split $section \n] "   \\* - *"]] [row_after $section figure]
} -result {0 {1.7570 1.5100 1.7600 1.5200} {250 400 180 300} {0.58 0.70 0.52 0.64} 1 11 {{ours, tt_025C_1v80} {ours, ss_100C_1v60} {conb_1, tt_025C_1v80} {conb_1, ss_100C_1v60}}}

test datasheet-8.2 {no other cell's page has a Drive section, and one without tiehilo_1 reads no drive file} -body {
    set folder [scratch datasheet_drive_inv]
    lassign [run tclsh scripts/datasheet.tcl pages $folder --tie-drive $cases/absent $inv] code output
    list $code [string match "*\nDrive\n*" [char_file $folder/$inv.rst]]
} -result {0 0}

test datasheet-8.3 {an unknown or missing figure, a garbled line, another unit, cell or corner, a repeat or a missing file fails} -body {
    set changes [list twice {^(hi_v_1ua scsparefab__tiehilo_1 ss_100C_1v60 .*)$} "\\1\n\\1"]
    lappend changes {*}{
        unknown {^hi_v_1ua scsparefab__tiehilo_1 tt_025C_1v80} {hi_v_2ua scsparefab__tiehilo_1 tt_025C_1v80}
        missing {^lo_powerup_vpwr_v sky130_fd_sc_hd__conb_1 ss_100C_1v60 .*$} {}
        garbled {^(hi_v_10ua scsparefab__tiehilo_1 tt_025C_1v80) .*$} {\1 1.7570}
        number {^(hi_v_10ua scsparefab__tiehilo_1 tt_025C_1v80) \S+} {\1 1.75.70}
        unit {^(lo_mv_1ua scsparefab__tiehilo_1 tt_025C_1v80 \S+) mV$} {\1 V}
        cell {^hi_v_1ua sky130_fd_sc_hd__conb_1} {hi_v_1ua sky130_fd_sc_hd__conb_2}
        corner {^(hi_v_1ua scsparefab__tiehilo_1) tt_025C_1v80} {\1 ff_000C_1v95}
        run {^# run: .*$} {# ran}
        heading {^figure cell corner value unit$} {figure cell corner value}
    }
    set results {}
    foreach {name pattern replacement} $changes {
        lassign [drive_page bad [drive_case $name $pattern $replacement]] code output page
        lappend results $name $code [regsub {^datasheet: error: \S+/} $output ""] [string length $page]
    }
    lassign [drive_page absent $cases/absent] code output page
    lappend results absent $code $output [string length $page]
    join $results \n
} -result {twice
1
tie_drive.txt:7: hi_v_1ua of scsparefab__tiehilo_1 at ss_100C_1v60 is given twice
0
unknown
1
tie_drive.txt:4: unknown figure hi_v_2ua
0
missing
1
tie_drive.txt has no lo_powerup_vpwr_v of sky130_fd_sc_hd__conb_1 at ss_100C_1v60
0
garbled
1
tie_drive.txt:8: cannot read this line: hi_v_10ua scsparefab__tiehilo_1 tt_025C_1v80 1.7570
0
number
1
tie_drive.txt:8: cannot read this line: hi_v_10ua scsparefab__tiehilo_1 tt_025C_1v80 1.75.70 V
0
unit
1
tie_drive.txt:16: lo_mv_1ua is in V, not mV
0
cell
1
tie_drive.txt:5: sky130_fd_sc_hd__conb_2 is neither scsparefab__tiehilo_1 nor sky130_fd_sc_hd__conb_1
0
corner
1
tie_drive.txt:4: corner ff_000C_1v95 is not one of tt_025C_1v80, ss_100C_1v60
0
run
1
tie_drive.txt: second line does not name the run
0
heading
1
tie_drive.txt: third line is not "figure cell corner value unit"
0
absent
1
datasheet: error: cannot read tie drive figures tests/cases/datasheet/absent
0}

# Comparison with rebuilt pages
proc copied_pages {name} {
    set folder [scratch datasheet_$name]
    foreach path [glob doc/datasheets/*.rst] {
        file copy $path $folder
    }
    return $folder
}

test datasheet-6.1 {equal pages pass} -body {
    lindex [run tclsh scripts/datasheet.tcl compare doc/datasheets [copied_pages equal]] 0
} -result 0

test datasheet-6.2 {a page with one character changed fails} -body {
    set folder [copied_pages changed]
    set text [char_file $folder/$inv.rst]
    set at [string first "Inverter" $text]
    set channel [open $folder/$inv.rst w]
    puts -nonewline $channel [string replace $text $at $at i]
    close $channel
    lassign [run tclsh scripts/datasheet.tcl compare doc/datasheets $folder] code output
    list $code [string map [list $root/ ""] [lindex [split $output \n] 0]]
} -result [list 1 "datasheet: error: doc/datasheets/$inv.rst differs from build/tests/datasheet/datasheet_changed/$inv.rst from line 6"]

test datasheet-6.3 {a missing committed page fails} -body {
    set folder [copied_pages missing]
    set committed [copied_pages missing_committed]
    file delete $committed/$inv.rst
    lassign [run tclsh scripts/datasheet.tcl compare $committed $folder] code output
    list $code [string map [list $root/ ""] [lindex [split $output \n] 0]]
} -result [list 1 "datasheet: error: build/tests/datasheet/datasheet_missing_committed/$inv.rst is missing; the rebuilt page is build/tests/datasheet/datasheet_missing/$inv.rst"]

test datasheet-6.4 {a committed page that was not rebuilt fails} -body {
    set folder [copied_pages stale]
    file delete $folder/$inv.rst
    lassign [run tclsh scripts/datasheet.tcl compare doc/datasheets $folder] code output
    list $code [string map [list $root/ ""] [lindex [split $output \n] 0]]
} -result [list 1 "datasheet: error: doc/datasheets/$inv.rst was not rebuilt; its cell may be gone from the list"]

test datasheet-6.5 {an empty or missing folder fails} -body {
    list [lindex [run tclsh scripts/datasheet.tcl compare [scratch datasheet_empty] [scratch datasheet_empty2]] 0] \
        [lindex [run tclsh scripts/datasheet.tcl compare doc/datasheets $cases/absent] 0]
} -result {1 1}

# A row deleted from the committed junction figures, checked as make
# datasheet-check does, with the committed file standing in for the rebuilt one
test datasheet-6.6 {a deleted junction row is named first, and no page or row error follows from it} -body {
    set folder [scratch datasheet_deleted_row]
    set channel [open doc/datasheets/nwell_junction.txt r]
    set rows [split [read $channel] \n]
    close $channel
    set kept [lsearch -all -inline -not -regexp $rows "^$inv \\S+ \\S+ tt_025C_1v80 "]
    if {[llength $kept] != [llength $rows] - 1} {
        error "the committed figures have no single tt row of $inv"
    }
    set channel [open $folder/nwell_junction.txt w]
    puts -nonewline $channel [join $kept \n]
    close $channel

    set output {}
    set codes {}
    foreach command [list \
            [list tclsh scripts/nwell_junction.tcl compare $folder/nwell_junction.txt doc/datasheets/nwell_junction.txt] \
            [list tclsh scripts/datasheet.tcl pages $folder/pages --junction $folder/nwell_junction.txt {*}[listed_cells]] \
            [list tclsh scripts/datasheet.tcl compare doc/datasheets $folder/pages]] {
        lassign [run {*}$command] code text
        lappend codes $code
        lappend output {*}[split $text \n]
    }
    set errors [lsearch -all -inline -regexp $output {error|differs|missing|not rebuilt}]
    list $codes [string map [list $root/ ""] $errors]
} -result [list {1 1 1} [list "nwell_junction: error: build/tests/datasheet/datasheet_deleted_row/nwell_junction.txt lacks the row of $inv at tt_025C_1v80, which the rebuilt figures have"]]

test datasheet-6.7 {a garbled list of pages not built fails the comparison} -body {
    set folder [copied_pages garbled_not_built]
    file delete $folder/$inv.rst
    set channel [open $folder/not_built.txt w]
    puts $channel "# Pages that scripts/datasheet.tcl did not build, as their inputs lack rows"
    puts $channel "$inv"
    close $channel
    lassign [run tclsh scripts/datasheet.tcl compare doc/datasheets $folder] code output
    list $code [string map [list $root/ ""] $output]
} -result [list 1 "datasheet: error: build/tests/datasheet/datasheet_garbled_not_built/not_built.txt: cannot read this line: $inv"]

test datasheet-6.8 {a page named as not built that is missing for no listed reason still fails} -body {
    set folder [copied_pages other_not_built]
    file delete $folder/$inv.rst
    set channel [open $folder/not_built.txt w]
    puts $channel "# Pages that scripts/datasheet.tcl did not build, as their inputs lack rows"
    puts $channel "scsparefab__tap_1.rst a stand-in reason"
    close $channel
    lassign [run tclsh scripts/datasheet.tcl compare doc/datasheets $folder] code output
    list $code [string map [list $root/ ""] [lindex [split $output \n] 0]]
} -result [list 1 "datasheet: error: doc/datasheets/$inv.rst was not rebuilt; its cell may be gone from the list"]

cleanupTests
