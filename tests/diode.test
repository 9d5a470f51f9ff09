# diode bench and DIODE pin figures against hand values
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root char char.tcl]

set cell scsparefab__diode_2
set kit_cell sky130_fd_sc_hd__diode_2
set kit_mag [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $kit_cell.mag]
set mag cells/$cell/$cell.mag
set cases tests/cases/diode
set hand [list tclsh tests/diode_hand.tcl]
set corners {tt_025C_1v80 25 ss_100C_1v60 100}

# Both benches at both corners, from one run, and our netlist
set runs [scratch bench]
lassign [run signoff sim signoff/scsparefab.toml diode kit_diode -j 2 --out $runs/sim] sim_code sim_output
set figures [dict create]
foreach {-> bench corner pairs} [regexp -all -inline -line {^(diode|kit_diode) (\S+): (.*)$} $sim_output] {
    foreach pair [split $pairs ,] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
            dict set figures $bench $corner $name $value
        }
    }
}
lassign [run signoff extract signoff/scsparefab.toml $cell -j 2 --to $runs/extracted --out $runs/extract] \
    extract_code extract_output
set netlist $runs/extracted/$cell.spice

proc figure {bench corner} {
    if {![dict exists $::figures $bench $corner leak_fa]} {
        return "missing"
    }
    return [dict get $::figures $bench $corner leak_fa]
}

# The diode bench run as the characteriser runs it, on any netlist, as the
# printed leak_fa; a failed run is an error
proc bench_figure {netlist corner folder} {
    set deck [file join $folder $corner.sp]
    char::write_file $deck [char::bench_deck $::cell [char::corner $corner] [file normalize $netlist] \
        benches/diode.sp]
    set text [char::simulate $deck [file join $folder $corner.log]]
    if {![regexp -line {^leak_fa = (\S+)$} $text -> value]} {
        error "no leak_fa in [file join $folder $corner.log]"
    }
    return $value
}

# Our netlist with the diode's area scaled
proc scaled_netlist {factor path} {
    set text [read_text $::netlist]
    if {![regexp -line {^(X\S* VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 .*)area=(\S+)(.*)$} $text \
            line before area after]} {
        error "$::netlist has no diode line"
    }
    set scaled "${before}area=[expr {$area * $factor}]$after"
    set channel [open $path w]
    puts -nonewline $channel [string map [list $line $scaled] $text]
    close $channel
    return $path
}

# Liberty figures of the cell at one corner
proc liberty_cell {corner} {
    char::liberty_cell [lindex [char::read_liberty build/lib/scsparefab__$corner.lib] 2] $::cell
}

test diode-1.1 {our bench and the kit's run at both corners, on our extracted netlist} -body {
    list $sim_code $extract_code [lsort [dict keys [dict get $figures diode]]] \
        [lsort [dict keys [dict get $figures kit_diode]]]
} -result {0 0 {ss_100C_1v60 tt_025C_1v80} {ss_100C_1v60 tt_025C_1v80}}

test diode-1.2 {leak_fa is js A + jsw P at the corner's temperature on the drawn diode, within 2 %} -body {
    lmap {corner temperature} $corners {
        lindex [run {*}$hand leakage $mag $temperature [figure diode $corner]] 0
    }
} -result {0 0}

test diode-1.3 {the kit's leak_fa is js A + jsw P on the kit's drawn diode, within 2 %} -body {
    lmap {corner temperature} $corners {
        lindex [run {*}$hand leakage $kit_mag $temperature [figure kit_diode $corner]] 0
    }
} -result {0 0}

test diode-1.4 {the extracted diode has the drawn area and perimeter} -body {
    regexp -line {sky130_fd_pr__diode_pw2nd_05v5 perim=(\S+) area=(\S+)$} [read_text $netlist] -> perimeter area
    lassign [run {*}$hand leakage $mag 25 [figure diode tt_025C_1v80]] code output
    regexp {diode (\S+) um2, (\S+) um at} $output -> drawn_area drawn_perimeter
    list [format %.5f $area] [format %.3f $perimeter] $drawn_area $drawn_perimeter
} -result {0.46305 2.730 0.46305 2.730}

test diode-1.5 {the Liberty's leakage is the bench's leak_fa times vdd, at each corner} -body {
    lmap {corner temperature} $corners {
        set leakage [char::liberty_attribute [liberty_cell $corner] cell_leakage_power]
        set expected [expr {[figure diode $corner] * 1e-15 * [dict get [char::corner $corner] vdd] * 1e9}]
        expr {abs($leakage / $expected - 1) < 1e-3}
    }
} -result {1 1}

test diode-1.6 {the Liberty's DIODE capacitance is the junction's charge over swing plus wiring, within 2 %} -body {
    lmap {corner temperature} $corners {
        set pin ""
        foreach {arguments body} [char::liberty_groups [liberty_cell $corner] pin] {
            if {[lindex $arguments 0] eq "DIODE"} {
                set pin $body
            }
        }
        set measured [expr {[char::liberty_attribute $pin capacitance] * 1000}]
        set process [dict get [char::corner $corner] process]
        set vdd [dict get [char::corner $corner] vdd]
        lindex [run {*}$hand capacitance $mag build/extracted/$cell.spice $process $temperature $vdd $measured] 0
    }
} -result {0 0}

# A diode of twice or half the area in the netlist, against the hand value
# of the drawn one. At ss the sidewall holds most of the current, so this is
# the tighter case.
set scaled [scratch scaled]
test diode-2.1 {the hand check refuses the bench's figure of a diode with twice the drawn area} -body {
    set path [scaled_netlist 2 $scaled/double.spice]
    lmap {corner temperature} $corners {
        lindex [run {*}$hand leakage $mag $temperature [bench_figure $path $corner $scaled/double]] 0
    }
} -result {1 1}

test diode-2.2 {the hand check refuses the bench's figure of a diode with half the drawn area} -body {
    set path [scaled_netlist 0.5 $scaled/half.spice]
    lmap {corner temperature} $corners {
        lindex [run {*}$hand leakage $mag $temperature [bench_figure $path $corner $scaled/half]] 0
    }
} -result {1 1}

test diode-2.3 {the bench run as the characteriser runs it gives sign-off's figure} -body {
    set value [bench_figure $netlist ss_100C_1v60 $scaled/same]
    expr {abs($value / [figure diode ss_100C_1v60] - 1) < 1e-4}
} -result 1

# A missing or garbled netlist
set broken [scratch broken]
test diode-3.1 {the bench fails on a missing netlist} -body {
    list [catch {bench_figure $cases/absent.spice tt_025C_1v80 $broken/absent} message] \
        [string match "*Could not find include file*absent.spice*" $message]
} -result {1 1}

test diode-3.2 {the bench fails on a netlist cut off before its .ends} -body {
    list [catch {bench_figure $cases/truncated.spice tt_025C_1v80 $broken/truncated} message] \
        [string match "*Mismatch of .subckt ... .ends*" $message]
} -result {1 1}

test diode-3.3 {the bench stops on a netlist without the diode, and prints no figure} -body {
    list [catch {bench_figure $cases/no_device.spice tt_025C_1v80 $broken/no_device} message] \
        [llength [lines_with "diode: no reverse current at DIODE" [read_text $broken/no_device/tt_025C_1v80.log]]] \
        [llength [lines_with "leak_fa" [read_text $broken/no_device/tt_025C_1v80.log]]]
} -result {1 1 0}

# Stand-in card: 1 fA per um2 and per um at 30 C, so a 1 x 2 um diode gives 8 fA
test diode-4.1 {the hand leakage of a known diode, its contact inside it} -body {
    run {*}$hand leakage $cases/diode.mag 30 8 $cases/kit
} -result {0 {diode_hand: leakage: hand 8 fA (diode 2.00000 um2, 6.000 um at 30 C), measured 8 fA, ratio 1.000, within 0.98 to 1.02}}

test diode-4.2 {area and perimeter are those of the union of the shapes} -body {
    run {*}$hand leakage $cases/l_shape.mag 30 6 $cases/kit
} -result {0 {diode_hand: leakage: hand 6 fA (diode 1.00000 um2, 5.000 um at 30 C), measured 6 fA, ratio 1.000, within 0.98 to 1.02}}

test diode-4.3 {a figure just past either bound fails, just inside passes} -body {
    lmap measured {7.83 7.85 8.15 8.17} {
        lindex [run {*}$hand leakage $cases/diode.mag 30 $measured $cases/kit] 0
    }
} -result {1 0 0 1}

test diode-4.4 {the hand leakage rises with temperature} -body {
    lindex [run {*}$hand leakage $cases/diode.mag 40 8 $cases/kit] 0
} -result 1

# cj 1 fF/um2 and cjsw 0.5 fF/um graded by 0.5 with 1 V built in, over 3 V:
# (2 x 1 + 6 x 0.5) x 2 x (2 - 1) / 3 = 3.333 fF, plus 1 fF of wiring on DIODE
test diode-4.5 {the hand capacitance of a known diode, with DIODE's wiring alone} -body {
    run {*}$hand capacitance $cases/diode.mag $cases/diode.spice tt 30 3 4.3333 $cases/kit
} -result {0 {diode_hand: capacitance: hand 4.333 fF (junction 3.333 fF of 2.00000 um2 and 6.000 um at 30 C, wiring 1.000 fF), measured 4.333 fF, ratio 1.000, within 0.98 to 1.02}}

test diode-4.6 {a capacitance of twice or half the hand value fails} -body {
    lmap measured {8.6667 2.1667} {
        lindex [run {*}$hand capacitance $cases/diode.mag $cases/diode.spice tt 30 3 $measured $cases/kit] 0
    }
} -result {1 1}

test diode-4.7 {a card without jsw, a layout without a diode, a garbled or missing layout fail} -body {
    list [run {*}$hand leakage $cases/diode.mag 30 8 $cases/kit_no_jsw] \
        [run {*}$hand leakage $cases/no_diode.mag 30 8 $cases/kit] \
        [lindex [run {*}$hand leakage $cases/garbled.mag 30 8 $cases/kit] 0] \
        [run {*}$hand leakage $cases/absent.mag 30 8 $cases/kit]
} -result {{2 {diode_hand: error: the diode card has no jsw}} {2 {diode_hand: error: tests/cases/diode/no_diode.mag has no n+ diode (ndiode)}} 2 {2 {diode_hand: error: no layout at tests/cases/diode/absent.mag}}}

test diode-4.8 {a netlist without the diode and a garbled figure fail} -body {
    list [run {*}$hand capacitance $cases/diode.mag $cases/no_device.spice tt 30 3 4.3333 $cases/kit] \
        [lindex [run {*}$hand leakage $cases/diode.mag 30 8x $cases/kit] 0]
} -result {{2 {diode_hand: error: tests/cases/diode/no_device.spice holds no sky130_fd_pr__diode_pw2nd_05v5}} 2}

# Antenna repair with the tech LEF's side-area ratios cut a hundredfold,
# which the block's wires then break on many nets
proc weak_lef {path} {
    set text [read_text [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef \
        sky130_fd_sc_hd__nom.tlef]]
    set lines {}
    set cut 0
    foreach line [split $text \n] {
        if {[regexp {^(\s*ANTENNADIFFSIDEAREARATIO PWL )(.*) ;$} $line -> head points]} {
            set scaled [regsub -all {\( ([0-9.]+) ([0-9.]+) \)} $points {( \1 [expr {\2 / 100.0}] )}]
            set line "$head[subst -novariables $scaled] ;"
            incr cut
        }
        lappend lines $line
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $cut
}

test diode-7.1 {antenna repair inserts diode_2 and no other cell where the ratios are cut} -body {
    set folder [scratch repair]
    set cut [weak_lef $folder/weak.tlef]
    set ::env(TECH_LEF) $folder/weak.tlef
    set ::env(DEF) build/block/parity_compare.def
    lassign [run openroad -exit -no_init -threads 1 tests/antenna_repair.tcl] code output
    set changes [lines_with antenna_repair: $output]
    list $code [expr {$cut > 0}] [llength $changes] [lindex $changes end] \
        [regexp {^antenna_repair: scsparefab__diode_2 32 to ([0-9]+)$} [lindex $changes 0] -> count] \
        [expr {$count > 32}]
} -result {0 1 2 {antenna_repair: done} 1 1}

test diode-7.2 {the block's own tech LEF gives the repair nothing to do} -body {
    set ::env(TECH_LEF) [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    set ::env(DEF) build/block/parity_compare.def
    lassign [run openroad -exit -no_init -threads 1 tests/antenna_repair.tcl] code output
    list $code [lines_with antenna_repair: $output]
} -result {0 {{antenna_repair: done}}}

# Figures file of our diode and the kit's, checked against a kept printout
set kept [scratch figures]
set printout $kept/printout.txt
set channel [open $printout w]
puts $channel "# Printout kept by benches/diode_figures.tcl of: signoff sim signoff/scsparefab.toml diode kit_diode -j 2"
puts $channel $sim_output
close $channel

# The kept printout's figures written as the generator writes them, with
# one line changed by the pattern
proc figures_file {name pattern replacement} {
    set path [file join $::kept $name.txt]
    set text [diode_figures::format_figures [diode_figures::collect $::printout] 0123abc]
    set channel [open $path w]
    puts -nonewline $channel [regsub -line $pattern $text $replacement]
    close $channel
    return $path
}

proc figures_check {path {against ""}} {
    if {$against eq ""} {
        set against $::printout
    }
    run tclsh benches/diode_figures.tcl check $path $against
}

source benches/diode_figures.tcl

test diode-5.1 {figures written from the printout pass the check, and name the run} -body {
    set path [figures_file written {^$} {}]
    list [lindex [figures_check $path] 0] [lindex [split [read_text $path] \n] 1]
} -result {0 {# run: signoff sim signoff/scsparefab.toml diode kit_diode at commit 0123abc}}

test diode-5.2 {a committed figure one unit off in its last digit passes, two units fail, either way} -body {
    set value [diode_figures::significant [figure kit_diode ss_100C_1v60]]
    set step [diode_figures::last_digit $value]
    lmap offset {1 -1 2 -2} {
        set moved [diode_figures::significant [expr {$value + $offset * $step}]]
        lindex [figures_check [figures_file off_$offset \
            {^(leak_fa sky130_fd_sc_hd__diode_2 ss_100C_1v60) \S+} "\\1 $moved"]] 0
    }
} -result {0 0 1 1}

test diode-5.3 {a garbled, repeated or missing line, an unknown cell or a missing file fails} -body {
    set results {}
    foreach {name pattern replacement} {
        garbled {^(leak_fa scsparefab__diode_2 tt_025C_1v80) \S+} {\1 1.5x}
        twice {^(leak_fa scsparefab__diode_2 tt_025C_1v80 .*)$} "\\1\n\\1"
        missing {^leak_fa sky130_fd_sc_hd__diode_2 tt_025C_1v80 .*\n} {}
        unknown {^leak_fa scsparefab__diode_2 (tt_025C_1v80)} {leak_fa scsparefab__nokit_2 \1}
    } {
        lappend results [lindex [figures_check [figures_file $name $pattern $replacement]] 0]
    }
    lappend results [lindex [figures_check $kept/absent.txt] 0]
} -result {1 1 1 1 1}

test diode-5.4 {a printout without the kit's figures fails} -body {
    set path $kept/short_printout.txt
    set channel [open $path w]
    puts -nonewline $channel [regsub -all -line {^kit_diode .*\n} [read_text $printout] ""]
    close $channel
    lassign [figures_check [figures_file short {^$} {}] $path] code output
    list $code [string match "*has no leak_fa of kit_diode at *" $output]
} -result {1 1}

test diode-5.5 {the committed figures are those of this run} -body {
    lindex [figures_check doc/datasheets/diode_figures.txt] 0
} -result 0

# The diode's datasheet page from the committed views
set pages [scratch pages]
lassign [run tclsh scripts/datasheet.tcl pages $pages $cell] page_code page_output

test diode-6.1 {the page gives the DIODE capacitance, the kit's bench figures and the diode's size} -body {
    set page [read_text $pages/$cell.rst]
    list $page_code [regexp {\* - DIODE\n     - input\n     - li1\n     - [0-9.]+ / [0-9.]+\n     - [0-9.]+ / [0-9.]+\n} $page] \
        [regexp {The kit's sky130_fd_sc_hd__diode_2 on the same bench gives the reverse current below, from signoff sim } $page] \
        [regexp {\* - sky130_fd_sc_hd__diode_2\n     - [0-9.]+\n     - [0-9.]+\n} $page] \
        [regexp {The CDL holds 1 diode\.} $page] \
        [regexp {\* - ``diode_pw2nd_05v5``\n     - 0.46305\n     - 2.73\n     - 1\n     - XD0} $page]
} -result {0 1 1 1 1 1}

test diode-6.2 {a missing or garbled figures file fails and writes no page} -body {
    set results {}
    foreach {name path} [list absent $kept/absent.txt garbled [figures_file page_garbled {^figure .*$} {figure cell}]] {
        set folder [scratch pages_$name]
        lassign [run tclsh scripts/datasheet.tcl pages $folder --diode $path $cell] code output
        lappend results $code [file exists $folder/$cell.rst]
    }
    set results
} -result {1 0 1 0}

cleanupTests
