source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root effort fit.tcl]

proc fit_command {args} {
    run tclsh effort/fit.tcl {*}$args
}

# Delays of every fanout from tau, g and p, with rise and fall apart by the skew
proc made_up {tau g p {skew 0.2}} {
    set by_fanout [dict create]
    foreach h $fit::fanouts {
        set mean [expr {$tau * ($g * $h + $p)}]
        dict set by_fanout $h [list [expr {$mean * (1 + $skew)}] [expr {$mean * (1 - $skew)}] 30e-12 30e-12]
    }
    return $by_fanout
}

# Means off the line by +d, -d, 0, 0, -d, +d at h = 1 to 6, which leaves the
# least-squares line where it was. The worst point is then at h = 1, off by
# exactly the fraction given.
proc off_line {tau g p fraction} {
    set first [expr {$tau * ($g + $p)}]
    set by_fanout [dict create]
    foreach h $fit::fanouts sign {1 -1 0 0 -1 1} {
        set mean [expr {$tau * ($g * $h + $p) + $sign * $fraction * $first}]
        dict set by_fanout $h [list $mean $mean 30e-12 30e-12]
    }
    return $by_fanout
}

# An ngspice log as fit.tcl's deck prints it, with one line changed by the map
proc made_up_log {inputs {map {}}} {
    set lines {}
    foreach input $inputs {
        lappend lines "capacitance $input 3.5E-15"
        foreach h $fit::fanouts {
            lappend lines [format "delay %s %d %.6E %.6E 3E-11 3E-11 1.8 1E-05" $input $h \
                [expr {(40 + 30 * $h) * 1e-12}] [expr {(30 + 20 * $h) * 1e-12}]]
        }
    }
    lappend lines "deck done"
    return [string map $map [join $lines \n]]
}

# A committed table and a fresh one whose figure in one row and column is scaled
proc table_pair {name column scale} {
    set text [join [list \
        "# Written by tclsh effort/fit.tcl table at commit 0000000; not to be edited by hand" \
        "cell input g p worst hand_g textbook kit_cell kit_g kit_p kit_worst" \
        "inv_2 A 1.0000 0.7900 1.50% 1.0000 1.0000 inv_2 1.0000 0.8300 1.50%" \
        "nand2_1 A 1.3700 1.2800 0.30% 1.3912 1.3333 nand2_1 1.2800 1.4800 0.10%" \
        "nand2_1 B 1.6700 2.1100 0.60% 1.3912 1.3333 nand2_1 1.2800 1.8200 0.30%"] \n]
    set committed [fit::parse_table $text committed]
    lassign $committed columns rows
    set old [dict get $rows $name $column]
    dict set rows $name $column [format %.4f [expr {$old * $scale}]]
    return [list $committed [list $columns $rows]]
}

# Fits from made-up delays
test fit-1.1 {known g and p come back from made-up delays exactly} -body {
    set fits [dict create]
    dict set fits inv_2:A [fit::fit_input scsparefab__inv_2 A [made_up 18e-12 1.0 0.8]]
    dict set fits nand2_1:B [fit::fit_input scsparefab__nand2_1 B [made_up 18e-12 1.6 2.1 0.4]]
    set figures [fit::normalise [fit::select nand2_1:B] $fits]
    list [format %.9f [dict get $figures nand2_1:B g]] [format %.9f [dict get $figures nand2_1:B p]] \
        [format %.9f [dict get $figures inv_2:A p]] [format %.6f [expr {[dict get $figures inv_2:A tau] * 1e12}]] \
        [expr {[dict get $figures nand2_1:B worst] < 1e-12}]
} -result {1.600000000 2.100000000 0.800000000 18.000000 1}

test fit-1.2 {the worst point is found wherever it lies, in both orders} -body {
    set line {40 70 100 130 160 190}
    set first [lreplace [lreplace $line 1 1 70.7] 4 4 163.2]
    set second [lreplace [lreplace $line 1 1 71.4] 4 4 161.6]
    list [lindex [fit::line $fit::fanouts $first] 3] [lindex [fit::line $fit::fanouts $second] 3]
} -result {5 2}

test fit-1.3 {a point 2.95 % off its line passes and 3.05 % off fails, naming the cell and input} -body {
    set passed [fit::fit_input scsparefab__nand2_1 A [off_line 18e-12 1.4 1.3 0.0295]]
    set code [catch {fit::fit_input scsparefab__nand2_1 A [off_line 18e-12 1.4 1.3 0.0305]} message]
    list [format %.4f [dict get $passed worst]] [dict get $passed worst_h] $code $message
} -result {0.0295 1 1 {scsparefab__nand2_1 A: the point at fanout 1 lies 3.05 % off the fitted line, past 3 %}}

test fit-1.4 {a delay that falls with fanout fails} -body {
    set by_fanout [dict create]
    foreach h $fit::fanouts {
        dict set by_fanout $h [list [expr {(100 - $h) * 1e-12}] [expr {(100 - $h) * 1e-12}] 3e-11 3e-11]
    }
    catch {fit::fit_input scsparefab__inv_2 A $by_fanout} message
    set message
} -match glob -result {scsparefab__inv_2 A: the delay does not grow with fanout*}

# Logs
test fit-2.1 {a whole log is read} -body {
    set found [fit::read_log [made_up_log {A B}] {A B} 1.8 log]
    list [dict get $found capacitance B] [lindex [dict get $found delays A 3] 0]
} -result {3.5E-15 1.300000E-10}

test fit-2.2 {a garbled, short, doubled or unsettled log fails} -body {
    set good [made_up_log {A B}]
    set cases [list \
        [string map {"delay A 3 1.300000E-10" "delay A 3 1.3O0000E-10"} $good] \
        [string map {"delay B 6 " "delay B 6 1E-10 "} $good] \
        [join [lsearch -all -inline -not -glob [split $good \n] "delay B 4 *"] \n] \
        [join [lsearch -all -inline -not -glob [split $good \n] "capacitance A *"] \n] \
        "$good\n[lsearch -inline -glob [split $good \n] {delay A 2 *}]" \
        [string map {"3E-11 3E-11 1.8 1E-05" "3E-11 3E-11 1.76 1E-05"} $good] \
        [string map {"capacitance B 3.5E-15" "capacitance B -3.5E-15"} $good] \
        [string map {"delay A" "delay C"} $good] \
        ""]
    lmap text $cases {
        set code [catch {fit::read_log $text {A B} 1.8 log} message]
        list $code [regsub {: .*$} [regsub {^log: } $message ""] ""]
    }
} -result [list {1 {unreadable delay line}} {1 {unreadable delay line}} {1 {no delay of B at fanout 4}} \
    {1 {no input capacitance of A}} {1 {A at fanout 2 measured twice}} {1 {A at fanout 1}} \
    {1 {input capacitance of B is -3.5e-15 F}} {1 {delay line of no bench}} {1 {no input capacitance of A}}]

# Comparison with the committed table
test fit-3.1 {a figure 2.9 % off passes and 3.1 % off fails, in either direction} -body {
    set results {}
    foreach {name column scale} {
        nand2_1:A g 1.029  nand2_1:A g 0.971  nand2_1:A g 1.031  nand2_1:A g 0.969
        nand2_1:B p 1.031  inv_2:A kit_p 0.969  nand2_1:A hand_g 1.031
    } {
        lassign [table_pair $name $column $scale] committed fresh
        lassign [fit::compare $committed $fresh committed.txt] problems count
        lappend results [list $count $problems]
    }
    join $results \n
} -result {15 {}
15 {}
15 {{nand2_1 A: g 1.4125 against 1.3700 in committed.txt (+3.1 %), past 3 %}}
15 {{nand2_1 A: g 1.3275 against 1.3700 in committed.txt (-3.1 %), past 3 %}}
15 {{nand2_1 B: p 2.1754 against 2.1100 in committed.txt (+3.1 %), past 3 %}}
15 {{inv_2 A: p 0.8043 against 0.8300 in committed.txt (-3.1 %), past 3 %}}
15 {{nand2_1 A: hand_g 1.4343 against 1.3912 in committed.txt (+3.1 %), past 3 %}}}

test fit-3.2 {a row missing on either side, a figure that is no number and other columns fail} -body {
    lassign [table_pair nand2_1:A g 1.0] committed fresh
    lassign $fresh columns rows
    set short [list $columns [dict remove $rows nand2_1:B]]
    set dashed [list $columns [dict set rows nand2_1:A kit_g -]]
    set narrow [list [lrange $columns 0 end-1] $rows]
    list [lindex [fit::compare $committed $short c] 0] [lindex [fit::compare $short $committed c] 0] \
        [lindex [fit::compare $committed $dashed c] 0] [lindex [fit::compare $committed $narrow c] 0 0]
} -result {{{nand2_1 B is in c and not in the fit}} {{nand2_1 B is in the fit and not in c}} {{nand2_1 A: g is - in the fit and 1.2800 in c}} {c has the columns {cell input g p worst hand_g textbook kit_cell kit_g kit_p kit_worst}, the fit {cell input g p worst hand_g textbook kit_cell kit_g kit_p}}}

test fit-3.3 {a table without its column line, with a short line or with a row twice fails} -body {
    set header "cell input g p"
    lmap text [list "# only a comment\n" "$header\ninv_2 A 1.0\n" "$header\ninv_2 A 1.0 0.8\ninv_2 A 1.0 0.8\n" \
            "inv_2 A 1.0 0.8\n"] {
        catch {fit::parse_table $text t} message
        set message
    }
} -result {{t holds no table} {t:2: 3 columns, 4 wanted} {t:3: inv_2:A is in the table twice} {t:1: the first line that is no comment must name the columns}}

# Command line
test fit-4.1 {unknown rows, job counts, libraries and misplaced options are refused} -body {
    set out [scratch refused]
    lmap words [list {fit nand3_1} {fit --jobs 0} {fit --jobs 1.5} {fit --library both2} \
            {table x.txt} {check x.txt --commit 1234567} {fit --commit 1234567} {table x.txt --commit 1234567 inv_2}] {
        lassign [fit_command {*}$words --out $out] code output
        list $code [lindex [split $output \n] 0]
    }
} -match glob -result {{1 {effort: no row nand3_1; the rows are inv_2:A, nand2_1:A, *}} {1 {effort: --jobs is "0", not a positive whole number}} {1 {effort: --jobs is "1.5", not a positive whole number}} {1 {effort: --library is both2, not ours, kit or both}} {1 {effort: table needs --commit with the commit of the run}} {1 {effort: --commit is for table only}} {1 {effort: --commit is for table only}} {1 {effort: table needs one FILE and no rows; *}}}

test fit-4.2 {a missing netlist stops the fit with its own error, before any run} -body {
    set netlists [scratch some_netlists]
    set out [scratch missing]
    foreach cell {inv_2 nand2_1 aoi21_1} {
        file copy build/extracted/scsparefab__$cell.spice $netlists
    }
    lassign [fit_command fit --library ours --netlists $netlists --out $out] code output
    list $code $output [glob -nocomplain -directory $out -type f *]
} -result {1 {effort: no netlist build/tests/fit/some_netlists/scsparefab__nor2_1.spice for scsparefab__nor2_1; make extract writes it} {}}

test fit-4.3 {a missing table and a missing kit netlist stop the check with their own errors} -body {
    set empty [scratch empty]
    set table [file join [scratch table] fits.txt]
    set channel [open $table w]
    puts $channel "cell input g p"
    close $channel
    lassign [fit_command check $empty/fits.txt --out [scratch check]] table_code table_output
    lassign [fit_command check $table --kit $empty --out [scratch check]] code output
    lassign [fit_command fit inv_2 --library kit --kit $empty --out [scratch kit]] kit_code kit_output
    list $table_code $table_output $code [string match "effort: no netlist build/tests/fit/empty/sky130_fd_sc_hd__*.spice\
        for sky130_fd_sc_hd__*; tclsh effort/fit.tcl kit FOLDER writes it" $output] $kit_code $kit_output
} -result [list 1 "effort: no table [file join $root build tests fit empty fits.txt]; make effort-table writes it" 1 1 \
    1 {effort: no netlist build/tests/fit/empty/sky130_fd_sc_hd__inv_2.spice for sky130_fd_sc_hd__inv_2; tclsh effort/fit.tcl kit FOLDER writes it}]

# A run on our inv_2 and nand2_1, and one point of it simulated directly
set run_folder [scratch run]
set run [fit_command fit nand2_1 --library ours --jobs 2 --out $run_folder]

test fit-5.1 {the fit of inv_2 and nand2_1 prints their rows with the hand and textbook g} -body {
    lassign $run code output
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^(inv_2|nand2_1)\s} $line]} {
            set words [regexp -all -inline {\S+} $line]
            lappend rows [list {*}[lrange $words 0 1] {*}[lrange $words 5 end]]
        }
    }
    list $code $rows [file isfile $run_folder/fits.txt]
} -result {0 {{inv_2 A 1.0000 1.0000 inv_2 - - -} {nand2_1 A 1.3912 1.3333 nand2_1 - - -} {nand2_1 B 1.3912 1.3333 nand2_1 - - -}} 1}

test fit-5.2 {the fitted delay of nand2_1 A at fanout 3 is within 3 % of the whole chain simulated directly} -body {
    lassign $run code output
    if {$code != 0} {
        error "the fit failed: $output"
    }
    regexp -line {^# tau (\S+) ps for scsparefab__inv_2} $output -> tau
    regexp -line {^nand2_1\s+A\s+(\S+)\s+(\S+)} $output -> g p
    set fitted [expr {$tau * 1e-12 * ($g * 3 + $p)}]

    set folder [scratch direct]
    set netlist [file join $root build extracted scsparefab__nand2_1.spice]
    set deck [string map [list @PDK_ROOT@ $::env(PDK_ROOT) @NETLIST@ $netlist] \
        [read_text tests/cases/fit/direct.sp]]
    set channel [open $folder/direct.sp w]
    puts -nonewline $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    try {
        lassign [run ngspice -b direct.sp] direct_code direct_output
    } finally {
        cd $here
    }
    if {![regexp -line {^direct (\S+) (\S+)$} $direct_output -> rise fall]} {
        error "no delays from the direct simulation: $direct_output"
    }
    set direct [expr {($rise + $fall) / 2.0}]
    list [expr {$fitted > 50e-12 && $fitted < 200e-12}] [expr {abs($fitted - $direct) / $direct < 0.03}]
} -result {1 1}

test fit-5.3 {every input of the run was fitted on h copies of its own input} -body {
    set deck [read_text $run_folder/ours/scsparefab__nand2_1.sp]
    set counts {}
    foreach name {a b} {
        foreach h {1 6} {
            lappend counts [regexp -all -line "^x${name}_h${h}_load\[0-9\]+ " $deck] \
                [regexp -all -line "^x${name}_h${h}_other\[0-9\]+ " $deck]
        }
    }
    set counts
} -result {1 0 6 5 1 0 6 5}

# The effort fault
test fit-6.1 {the effort fault applies to nand2_1's layout and schematic} -body {
    set copy [scratch fault]
    file mkdir $copy/cells
    file copy cells/scsparefab__nand2_1 $copy/cells
    set here [pwd]
    cd $copy
    try {
        lassign [run patch -p1 -i [file join $root tests/faults/effort_width.patch]] code output
    } finally {
        cd $here
    }
    set cdl [read_text $copy/cells/scsparefab__nand2_1/scsparefab__nand2_1.cdl]
    list $code [regexp -all -line {^XMN} $cdl] [string match "Deliberate test bug*" [read_text tests/faults/effort_width.patch]]
} -result {0 3 1}

cleanupTests
