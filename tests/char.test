source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root char char.tcl]

set typical tt_025C_1v80
set inv scsparefab__inv_2

proc run_char {name netlist} {
    set folder [scratch char_$name]
    run tclsh char/char.tcl $::inv $::typical --netlist $netlist --out $folder
}

# Corners
test char-1.1 {corners come from the locked limits file} -body {
    dict get [char::corners] ss_100C_1v60
} -result {process ss vdd 1.6 temp 100}

test char-1.2 {corners are read past comments and other tables} -body {
    set corners [char::corners tests/cases/char/corners.toml]
    list [dict keys $corners] [dict get $corners ss_100C_1v60 vdd]
} -result {{tt_025C_1v80 ss_100C_1v60} 1.6}

test char-1.3 {a corner line that cannot be read is an error} -body {
    char::corners tests/cases/char/corner_unread.toml
} -returnCodes error -match glob -result {*corner_unread.toml:8: cannot read this line of a corner*}

test char-1.4 {a corner without vdd is an error} -body {
    char::corners tests/cases/char/corner_no_vdd.toml
} -returnCodes error -match glob -result {*corner has no vdd}

test char-1.5 {a corner missing from the limits file stops the run} -body {
    lassign [run tclsh char/char.tcl $inv ff_nokit] code output
    list $code [string match "*corner ff_nokit is not in*" $output]
} -result {1 1}

test char-1.6 {an option with no value stops the run} -body {
    lassign [run tclsh char/char.tcl $inv $typical --out] code output
    list $code [string match "*--out needs a value*" $output]
} -result {1 1}

test char-1.7 {a missing argument stops the run with the usage} -body {
    lassign [run tclsh char/char.tcl $inv] code output
    list $code [string match "*usage: tclsh char/char.tcl CELL CORNER*" $output]
} -result {1 1}

# Cells
test char-2.1 {a listed cell without an entry is an error} -setup {
    set saved $::env(CELLS)
    set ::env(CELLS) "$inv scsparefab__nokit_1"
} -body {
    char::listed_cells
} -cleanup {
    set ::env(CELLS) $saved
} -returnCodes error -result {scsparefab__nokit_1 has no entry in char/cells.tcl}

test char-2.2 {every listed cell has an entry} -body {
    expr {[llength [char::listed_cells]] == [llength [listed_cells]]}
} -result 1

test char-2.3 {nand2_1 switches A only with B high} -body {
    lmap case [char::cases scsparefab__nand2_1] {
        list [dict get $case pin] [dict get $case edge] [dict get $case side] [dict get $case out]
    }
} -result {{A rise {B 1} fall} {A fall {B 1} rise} {B rise {A 1} fall} {B fall {A 1} rise}}

test char-2.4 {aoi21_1 switches B1 at three states of A1 and A2} -body {
    set sides {}
    foreach case [char::cases scsparefab__aoi21_1] {
        if {[dict get $case pin] eq "B1" && [dict get $case edge] eq "rise"} {
            lappend sides [char::when [dict get $case side]]
        }
    }
    list $sides [char::sense [char::cases scsparefab__aoi21_1] B1]
} -result {{!A1&!A2 !A1&A2 A1&!A2} negative_unate}

test char-2.5 {functions evaluate as Liberty reads them} -body {
    set function [char::function scsparefab__aoi21_1 Y]
    lmap state [char::states {A1 A2 B1}] {char::evaluate $function $state}
} -result {1 0 1 0 1 0 0 0}

test char-2.6 {tiehilo_1 has constant outputs and no inputs} -body {
    list [char::pins scsparefab__tiehilo_1 input] [char::function scsparefab__tiehilo_1 HI] \
        [char::function scsparefab__tiehilo_1 LO]
} -result {{} 1 0}

# Decks
test char-2.7 {a constant cell's deck measures leakage only} -body {
    set deck [char::deck scsparefab__tiehilo_1 [char::corner $typical] none.spice \
        {HI LO VGND VNB VPB VPWR}]
    list [regexp -all -line {^op$} $deck] [regexp -all -line {^\s*tran } $deck] \
        [regexp -all -line {^cload } $deck]
} -result {1 0 0}

test char-2.8 {aoi21_1's deck runs ten cases over the grid and eight leakage states} -body {
    set deck [char::deck scsparefab__aoi21_1 [char::corner $typical] none.spice \
        {A1 A2 B1 VGND VNB VPB VPWR Y}]
    list [regexp -all -line {^\* case \d+:} $deck] [regexp -all -line {^op$} $deck] \
        [regexp -all -line {^\s*tran } $deck]
} -result {10 8 10}

test char-2.9 {the deck takes the corner's models, temperature and supply} -body {
    set deck [char::deck $inv [char::corner ss_100C_1v60] none.spice {A VGND VNB VPB VPWR Y}]
    list [regexp -line {^\.lib ".*/sky130A/libs.tech/combined/sky130.lib.spice" ss$} $deck] \
        [regexp -line {^\.temp 100$} $deck] [regexp -line {^vsrc_vpwr VPWR 0 1.6$} $deck] \
        [regexp -line {^\.option gmin=1e-15$} $deck] [regexp -line {^set num_threads=1$} $deck]
} -result {1 1 1 1 1}

# Side states: the slowest per point, with its own transition and energy
test char-3.1 {the slowest side state is taken per point, first order} -body {
    char::slowest {{{1 10 100} {3 30 300}} {{2 20 200} {1 11 111}}}
} -result {{2 20 200} {3 30 300}}

test char-3.2 {the slowest side state is taken per point, other order} -body {
    char::slowest {{{2 20 200} {1 11 111}} {{1 10 100} {3 30 300}}}
} -result {{2 20 200} {3 30 300}}

test char-3.3 {a side state with a missing entry is refused} -body {
    char::slowest {{{1 10 100} {3 30 300}} {{2 20 200}}}
} -returnCodes error -result {side states have tables of different sizes}

# ngspice log as the deck prints it, with every point alike
# charges maps a case number to the size of its input charge, and finals maps
# {case row column} to the output's last value.
proc synthetic_log {cell vdd {charges {}} {finals {}}} {
    set lines {}
    set number 0
    foreach state [char::states [char::pins $cell input]] {
        lappend lines "leakage $number 1e-12"
        incr number
    }
    set number 0
    foreach case [char::cases $cell] {
        set charge 1.8e-16
        if {[dict exists $charges $number]} {
            set charge [dict get $charges $number]
        }
        if {[dict get $case edge] eq "rise"} {
            set charge [expr {-$charge}]
        }
        for {set row 0} {$row < [llength $grid::slews]} {incr row} {
            for {set column 0} {$column < [llength $grid::loads]} {incr column} {
                set final [expr {[dict get $case out] eq "rise" ? $vdd : 0.0}]
                if {[dict exists $finals [list $number $row $column]]} {
                    set final [dict get $finals [list $number $row $column]]
                }
                lappend lines "point $number $row $column 3e-09 1.5e-10 1.8e-10 1.7e-10 1.9e-10 -2e-15 $charge $final"
            }
        }
        incr number
    }
    lappend lines "deck done"
    return [join $lines \n]
}

# Capacitance of a pin's edge in fF, from a synthetic log
proc synthetic_capacitance {cell charges pin edge} {
    set result [char::results $cell [char::corner $::typical] [synthetic_log $cell 1.8 $charges] synthetic]
    format %.3f [expr {[dict get [dict get $result capacitance] $pin $edge] * 1000}]
}

# aoi21_1's B1 rises in cases 4, 6 and 8, one for each side state of A1 and A2
test char-3.4 {pin capacitance is the largest over side states, largest last} -body {
    list [synthetic_capacitance scsparefab__aoi21_1 {4 1.8e-15 6 3.6e-15 8 5.4e-15} B1 rise] \
        [synthetic_capacitance scsparefab__aoi21_1 {4 1.8e-15 6 3.6e-15 8 5.4e-15} B1 fall]
} -result {3.000 0.100}

test char-3.5 {pin capacitance is the largest over side states, largest first} -body {
    list [synthetic_capacitance scsparefab__aoi21_1 {4 5.4e-15 6 3.6e-15 8 1.8e-15} B1 rise] \
        [synthetic_capacitance scsparefab__aoi21_1 {4 5.4e-15 6 3.6e-15 8 1.8e-15} B1 fall]
} -result {3.000 0.100}

# Settling: the output must end within 1 % of vdd (18 mV at tt) of its rail
proc settle {finals} {
    set log [synthetic_log $::inv 1.8 {} $finals]
    if {[catch {char::results $::inv [char::corner $::typical] $log synthetic} message]} {
        return $message
    }
    return settled
}

test char-3.6 {an output 17.8 mV from its rail at the end has settled, falling or rising} -body {
    list [settle {{0 3 3} 0.0178}] [settle {{1 3 3} 1.7822}]
} -result {settled settled}

test char-3.7 {an output 18.2 mV from its rail at the end fails, falling or rising} -body {
    list [settle {{0 3 3} 0.0182}] [settle {{1 3 3} 1.7818}]
} -result {{synthetic, case 0 (A rise), point 3 3: output at 0.0182 V at the end, not settled} {synthetic, case 1 (A fall), point 3 3: output at 1.7818 V at the end, not settled}}

# Leakage: a negative supply current is no figure
proc negative_log {cell power} {
    set log [synthetic_log $cell 1.8]
    regsub -line {^leakage 1 \S+$} $log "leakage 1 $power" log
    return $log
}

test char-3.8 {a negative leakage state stops the cell with its name and state} -body {
    char::results $inv [char::corner $typical] [negative_log $inv -2e-20] synthetic
} -returnCodes error -result {scsparefab__inv_2: leakage in state A is negative (-2e-11 nW at tt, 25 C), a residue of ngspice and no figure}

test char-3.9 {a leakage of zero is taken} -body {
    dict get [char::results $inv [char::corner $typical] [negative_log $inv 0] synthetic] leakage
} -result {!A 0.001 A 0.0}

test char-3.10 {a run whose supply current is negative fails and writes no result} -body {
    set folder [scratch char_negative]
    lassign [run tclsh char/char.tcl scsparefab__fill_1 $typical \
        --netlist tests/cases/char/negative_fill.spice --out $folder] code output
    list $code [string match "*scsparefab__fill_1: leakage with no inputs is negative (-1.8 nW at tt, 25 C)*" $output] \
        [file exists $folder/scsparefab__fill_1.result]
} -result {1 1 0}

# decap_4's leakage from its bench
test char-3.11 {a bench figure in fA becomes leakage in nW at the corner's vdd} -body {
    set result [char::bench_results scsparefab__decap_4 [char::corner ss_100C_1v60] \
        "leak_fa = 5.941414e+02\ndeck done" synthetic leak_fa]
    list [format %.5g [dict get $result leakage_average]] [dict get $result vdd]
} -result {0.00095063 1.6}

test char-3.12 {a negative, missing or doubled bench figure stops the cell} -body {
    set corner [char::corner $typical]
    lmap text {"leak_fa = -3.9e-02" "c_ff = 13.4" "leak_fa = 1\nleak_fa = 2" "leak_fa = 1e99"} {
        catch {char::bench_results scsparefab__decap_4 $corner $text synthetic leak_fa} message
        set message
    }
} -result {{scsparefab__decap_4: leakage from its bench is negative (-0.039 fA at tt, 25 C), a residue of ngspice and no figure} {synthetic: 0 values of leak_fa, one wanted} {synthetic: 2 values of leak_fa, one wanted} {synthetic: a measurement gave '1e99', not a figure}}

test char-3.13 {the bench deck gets the models, the diode card, the netlist and the corner} -body {
    set deck [char::bench_deck scsparefab__decap_4 [char::corner ss_100C_1v60] /none.spice benches/decap4.sp]
    list [regexp -line {^\.lib ".*/combined/sky130.lib.spice" ss$} $deck] \
        [regexp -line {^\.include ".*diode_ps2nw.model.spice"$} $deck] \
        [regexp -line {^\.include "/none.spice"$} $deck] [regexp -line {^\.temp 100$} $deck] \
        [regexp -line {^\.param vdd=1.6$} $deck] [regexp {rusage all\necho "deck done"\n\.endc} $deck] \
        [string match "decap_4 supply capacitance and leakage\n*" $deck]
} -result {1 1 1 1 1 1 1}

test char-3.14 {a bench without .endc, or a missing bench, stops the cell} -body {
    set corner [char::corner $typical]
    list [catch {char::bench_deck scsparefab__decap_4 $corner n.spice tests/cases/char/bench_no_endc.sp} one] \
        [string match "scsparefab__decap_4: */tests/cases/char/bench_no_endc.sp has 0 .endc lines, one wanted" $one] \
        [catch {char::bench_deck scsparefab__decap_4 $corner n.spice benches/nokit.sp} two] \
        [string match "*cannot read its bench*benches/nokit.sp" $two]
} -result {1 1 1 1}

test char-3.15 {a configuration without a [spice] table or with an unreadable include is refused} -body {
    list [catch {char::spice_settings tests/cases/char/spice_none.toml} one] [string match "*has no \\\[spice\\\] table" $one] \
        [catch {char::spice_settings tests/cases/char/spice_missing_include.toml} two] \
        [string match "*include */nokit_diode.model.spice cannot be read" $two]
} -result {1 1 1 1}

# The built Liberty against sign-off's own run of each decap bench, as the
# datasheets' bench figures record it
test char-3.16 {each decap's Liberty leakage is its bench's leak_fa times vdd} -body {
    set figures [char::read_file doc/datasheets/bench_figures.txt]
    set wrong {}
    foreach {cell bench} {scsparefab__decap_4 decap4 scsparefab__decap_8 decap8} {
        foreach corner {tt_025C_1v80 ss_100C_1v60} {
            if {![regexp -line "^${bench}_leakage $cell $corner (\\S+) fA" $figures -> current]} {
                lappend wrong "$cell $corner: no ${bench}_leakage figure"
                continue
            }
            set library [char::read_liberty build/lib/scsparefab__$corner.lib]
            set power [char::liberty_attribute [char::liberty_cell [lindex $library 2] $cell] \
                cell_leakage_power]
            set vdd [dict get [char::corner $corner] vdd]
            set ratio [expr {$power / ($current * 1e-6 * $vdd)}]
            if {$ratio < 0.99 || $ratio > 1.01} {
                lappend wrong "$cell $corner: $power nW against $current fA, ratio $ratio"
            }
        }
    }
    set wrong
} -result {}

# Time profile
proc profile_log {steps} {
    set lines [list "Netlist loading time = 8.9" "Total analysis time (seconds) = 12.3" \
        "Transient timepoints = 400" "Rejected timepoints = 4"]
    set number 0
    foreach step $steps {
        lappend lines "point 0 $number 0 1 2 3 4 5 6 7 8" "steps 0 $number 0 [join $step]"
        incr number
    }
    return [join $lines \n]
}

test char-3.17 {the settle share is points after the far threshold over all points} -body {
    set profile [char::profile [profile_log {{100 90} {300 210}}] synthetic]
    list [dict get $profile transients] [dict get $profile settle] [dict get $profile points] \
        [dict get $profile models] [char::profile_words $profile]
} -result {2 0.75 400 8.9 {model load 8.9 s, analysis 12.3 s, 2 transients, 400 time points (4 rejected), 75 % of them after the output's far threshold}}

test char-3.18 {a missing summary, a garbled steps line or a missing steps line stops the cell} -body {
    set log [profile_log {{100 90}}]
    list [catch {char::profile [string map {"Rejected timepoints = 4" ""} $log] synthetic} one] $one \
        [catch {char::profile [string map {"steps 0 0 0 100 90" "steps 0 0 0 100"} $log] synthetic} two] $two \
        [catch {char::profile "$log\npoint 0 1 0 1 2 3 4 5 6 7 8" synthetic} three] $three
} -result {1 {synthetic: ngspice's summary has 0 lines of rejected, one wanted} 1 {synthetic: unreadable steps line: steps 0 0 0 100} 1 {synthetic: 1 steps lines for 2 points}}

# Netlists and ngspice
test char-4.1 {a missing netlist stops the run} -body {
    lassign [run_char missing build/tests/char/char_missing/none.spice] code output
    list $code [string match "*no netlist at*none.spice*" $output]
} -result {1 1}

test char-4.2 {a netlist cut short stops the run} -body {
    lassign [run_char garbled tests/cases/char/garbled.spice] code output
    list $code [string match "*garbled.spice has no .ends line*" $output]
} -result {1 1}

test char-4.3 {a netlist with other ports stops the run} -body {
    lassign [run_char ports tests/cases/char/wrong_ports.spice] code output
    list $code [string match "*wrong_ports.spice has ports*" $output]
} -result {1 1}

test char-4.4 {an ngspice error stops the run with the deck's name} -body {
    lassign [run_char model tests/cases/char/unknown_model.spice] code output
    list $code [string match "*ngspice failed on *char_model/$inv.sp*" $output] \
        [file exists build/tests/char/char_model/$inv.result]
} -result {1 1 0}

test char-4.5 {a failed measurement stops the run with the deck's name} -body {
    lassign [run_char stuck tests/cases/char/stuck.spice] code output
    set log [char::read_file build/tests/char/char_stuck/$inv.spice.log]
    list $code [string match "*ngspice failed on *char_stuck/$inv.sp*measurement failed in case 0*" $output] \
        [regexp -line {^point } $log] [file exists build/tests/char/char_stuck/$inv.result]
} -result {1 1 0 0}

# Liberty writer
proc synthetic_result {} {
    set table [lrepeat 49 0.01]
    set arc [dict create pin A output Y sense negative_unate]
    foreach name {cell_rise rise_transition rise_power cell_fall fall_transition fall_power} {
        dict set arc $name $table
    }
    return [dict create cell $::inv vdd 1.8 process tt temp 25 \
        leakage {!A 0.001 A 0.005} leakage_average 0.003 \
        arcs [list $arc] capacitance {A {rise 0.0045 fall 0.0044}} corner $::typical]
}

proc write_result {folder result} {
    set lines {}
    dict for {key value} $result {
        lappend lines [list $key $value]
    }
    char::write_file [file join $folder $::inv.result] "[join $lines \n]\n"
}

proc run_liberty {folder} {
    set saved $::env(CELLS)
    set ::env(CELLS) $::inv
    try {
        return [run tclsh char/liberty.tcl $::typical $folder/out.lib --results $folder]
    } finally {
        set ::env(CELLS) $saved
    }
}

test char-5.1 {the Liberty writer takes complete tables} -body {
    set folder [scratch char_liberty_good]
    write_result $folder [synthetic_result]
    lassign [run_liberty $folder] code output
    list $code [file exists $folder/out.lib]
} -result {0 1}

test char-5.2 {the Liberty writer refuses a table with a missing entry} -body {
    set folder [scratch char_liberty_missing]
    set result [synthetic_result]
    set arc [lindex [dict get $result arcs] 0]
    dict set arc cell_fall [lrange [dict get $arc cell_fall] 0 end-1]
    dict set result arcs [list $arc]
    write_result $folder $result
    lassign [run_liberty $folder] code output
    list $code [string match "*cell_fall has 48 entries, 7 x 7 wanted*" $output] [file exists $folder/out.lib]
} -result {1 1 0}

test char-5.3 {the Liberty writer refuses an entry that is no number} -body {
    set folder [scratch char_liberty_word]
    set result [synthetic_result]
    set arc [lindex [dict get $result arcs] 0]
    dict set arc rise_power [lreplace [dict get $arc rise_power] 10 10 nan]
    dict set result arcs [list $arc]
    write_result $folder $result
    lassign [run_liberty $folder] code output
    list $code [string match "*rise_power has an entry that is no number*" $output]
} -result {1 1}

test char-5.4 {each built Liberty names its generator first and has every listed cell} -body {
    set wrong {}
    foreach path [glob build/lib/*.lib] {
        set text [char::read_file $path]
        if {![string match "/\* Generated by char/liberty.tcl *" $text]} {
            lappend wrong "$path: first line"
        }
        foreach cell [listed_cells] {
            if {[string first "cell (\"$cell\")" $text] < 0} {
                lappend wrong "$path: no $cell"
            }
        }
    }
    set wrong
} -result {}

# Verilog specify writer
proc run_verilog {name args} {
    set folder [scratch char_verilog_$name]
    run tclsh char/verilog.tcl build/lib/scsparefab__$::typical.lib $folder {*}$args
}

test char-6.1 {the specify writer takes the ends of the index range} -body {
    list [lindex [run_verilog low --slew [lindex $grid::slews 0] --load [lindex $grid::loads 0]] 0] \
        [lindex [run_verilog high --slew [lindex $grid::slews end] --load [lindex $grid::loads end]] 0]
} -result {0 0}

test char-6.2 {the specify writer refuses a slew just below the table} -body {
    lassign [run_verilog slew --slew 0.0099] code output
    list $code [string match "*slew 0.0099 is outside the table's range 0.01 to 1.5*" $output]
} -result {1 1}

test char-6.3 {the specify writer refuses a load just above the table} -body {
    lassign [run_verilog load --load 0.1601] code output
    list $code [string match "*load 0.1601 is outside the table's range 0.0005 to 0.16*" $output]
} -result {1 1}

test char-6.4 {interpolation between the four neighbours} -body {
    set table {index_1 {1 2} index_2 {10 20} values {1 2 3 5}}
    list [char::interpolate $table 1.5 15 t] [char::interpolate $table 2 20 t]
} -result {2.75 5.0}

test char-6.5 {each specify delay is the tt table entry at slew 0.05 ns and load 0.005 pF} -body {
    set library [char::read_liberty build/lib/scsparefab__$typical.lib]
    set row [lsearch -exact -real $grid::slews 0.05]
    set column [lsearch -exact -real $grid::loads 0.005]
    set wrong {}
    foreach {arguments cell} [char::liberty_groups [lindex $library 2] cell] {
        set name [lindex $arguments 0]
        foreach {-> pin} [char::liberty_groups $cell pin] {
            foreach {-> timing} [char::liberty_groups $pin timing] {
                set input [char::liberty_attribute $timing related_pin]
                set pair {}
                foreach table {cell_rise cell_fall} {
                    set values [dict get [char::liberty_table \
                        [lindex [char::liberty_groups $timing $table] 1] $name] values]
                    lappend pair [format %.3f [lindex $values [expr {$row * 7 + $column}]]]
                }
                set verilog [char::read_file build/verilog/$name.v]
                if {![regexp "\\($input => \[A-Z0-9\]+\\) = \\(([join $pair {, }])\\);" $verilog]} {
                    lappend wrong "$name $input: $pair"
                }
            }
        }
    }
    set wrong
} -result {}

test char-6.6 {each Verilog model names its generator and Liberty first} -body {
    set wrong {}
    foreach cell [listed_cells] {
        set channel [open build/verilog/$cell.v r]
        set first [gets $channel]
        close $channel
        if {$first ne "// Generated by char/verilog.tcl from build/lib/scsparefab__$typical.lib; do not edit"} {
            lappend wrong $cell
        }
    }
    set wrong
} -result {}

cleanupTests
